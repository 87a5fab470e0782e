# Run the sizer on a grid of its own
import itertools
import json
import sys
import time

from ansatz_sizer import size

grid = json.loads(open(sys.argv[1]).read())
size.MILLER = tuple(tuple(entry) for entry in grid["MILLER"])
size.PAIR = tuple(itertools.product(grid["PAIR_L"], grid["PAIR_FINGERS"]))
size.MIRROR = tuple(itertools.product(grid["MIRROR_L"], grid["MIRROR_FINGERS"]))
size.SECOND_STAGE_LENGTHS = tuple(grid["SECOND_STAGE_LENGTHS"])
size.TAIL_FINGERS = tuple(range(grid["TAIL_FINGERS"][0], grid["TAIL_FINGERS"][1] + 1))
size.OUTPUT_FINGERS = tuple(grid["OUTPUT_FINGERS"])
if "REFERENCE_ROUNDS" in grid:
    size.REFERENCE_ROUNDS = grid["REFERENCE_ROUNDS"]

# Time the run with the rest of the arguments passed on
start = time.time()
status = size.main(sys.argv[2:])
print(f"size took {time.time() - start:.0f} s", flush=True)
sys.exit(status)
