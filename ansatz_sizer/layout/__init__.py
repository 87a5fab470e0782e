"""Layout of the block"""

from .geometry import *  # noqa: F401,F403
from .geometry import Capacitor, LayoutError, Rect, Transistor, clashes, overlap, snap  # noqa: F401
from .placement import (CAPACITOR_ROW, CHANNELS, REFERENCE_CHANNELS, REFERENCE_ROWS, ROWS,  # noqa: F401
                        Placement, segments)
from .routing import Routing  # noqa: F401
from .script import (DEFAULT_SIZING, FINISHED, OUTPUTS, build, magic_command, main, plan,  # noqa: F401
                     run_magic, script)
