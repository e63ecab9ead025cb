# Model command line

import sys

from .bench import main

MODES = ("bench", "arms")

if len(sys.argv) != 2 or sys.argv[1] not in MODES:
    print("usage: python3 -m bit180model bench|arms", file=sys.stderr)
    sys.exit(2)
sys.exit(main(sys.argv[1]))
