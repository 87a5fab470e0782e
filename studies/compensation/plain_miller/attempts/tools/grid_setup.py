import itertools
grid = json.loads(open(grid_path).read())
size.MILLER = tuple(tuple(entry) for entry in grid["MILLER"])
size.PAIR = tuple(itertools.product(grid["PAIR_L"], grid["PAIR_FINGERS"]))
size.MIRROR = tuple(itertools.product(grid["MIRROR_L"], grid["MIRROR_FINGERS"]))
size.SECOND_STAGE_LENGTHS = tuple(grid["SECOND_STAGE_LENGTHS"])
size.TAIL_FINGERS = tuple(range(grid["TAIL_FINGERS"][0], grid["TAIL_FINGERS"][1] + 1))
size.OUTPUT_FINGERS = tuple(grid["OUTPUT_FINGERS"])
