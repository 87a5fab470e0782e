# Provisional sizing of relaxed_ota with offset factors of 1, only to measure its factors on
import sys
from pathlib import Path
from ansatz_sizer import prediction, size
ones = {p: 1.0 for p in ("tt", "ss", "ff", "sf", "fs")}
prediction.factors_of = lambda path=None: ones
size.read_factors = lambda path=None: (ones, {}, {})
size.factor_table = lambda path=None: "provisional factors of 1"
out = Path("build/bootstrap")
size.size("requirements/second_integrator.toml", out=out / "sizing.toml", report=out / "prediction.md",
          least=Path("designs/relaxed_ota/least_opamp.toml"), parallel=int(sys.argv[1]) if len(sys.argv) > 1 else 2)
