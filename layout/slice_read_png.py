import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import picture  # noqa: E402

picture.save_turned("build/layout/slice_read.gds", "doc/slice_read.png", 1400, labels=True)
