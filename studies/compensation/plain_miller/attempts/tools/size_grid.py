# Run the sizer on a grid of its own
import json
import sys
import time
from pathlib import Path

from ansatz_sizer import size

grid_path = sys.argv[1]
exec(open(Path(__file__).with_name("grid_setup.py")).read())
if "REFERENCE_ROUNDS" in grid:
    size.REFERENCE_ROUNDS = grid["REFERENCE_ROUNDS"]

# Time the run with the rest of the arguments passed on
start = time.time()
status = size.main(sys.argv[2:])
print(f"size took {time.time() - start:.0f} s", flush=True)
sys.exit(status)
