"""Layout of the block"""

from .geometry import *  # noqa: F401,F403
from .geometry import LayoutError, Rect, Transistor, Capacitor, clashes, snap  # noqa: F401
from .placement import (CAPACITOR_ROW, REFERENCE_CAPACITORS, FOLD_WIDTH, GROUPS, MATCHED_WIDTH, REFERENCE_CHANNELS, REFERENCE_ROWS,  # noqa: F401
                        RINGS, VARIANTS, Placement, Ring, Variant, segments)
from .routing import Routing  # noqa: F401
from .script import (DEFAULT_SIZING, FINISHED, MOST_ASPECT_RATIO, build, magic_command, main, outputs, plan,  # noqa: F401
                     run_magic, script)
