#!/usr/bin/env python3
"""Clock-to-Q ratio of the speed bench"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilex.speed import ratio_main  # noqa: E402

if __name__ == "__main__":
    sys.exit(ratio_main(sys.argv[1:]))
