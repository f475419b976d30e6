# ==============================================================================
# common_post.py  Delay, steps, duty and glitches of the common line
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from line_post import Line, main

# The deck writes its mismatch flag as the kit's 0 or 1 V switch, so the
# threshold is fixed rather than half the supply.
COMMON = Line(
    name       = "common_post",
    data       = "common.txt",
    codes      = 128,
    mid_code   = 64,
    step_pairs = ((63, 64), (31, 32)),
    step_count = 32,
)


if __name__ == "__main__":
    main(COMMON)
