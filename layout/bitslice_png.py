import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import picture  # noqa: E402

# the write driver to the left and the slice to the right
picture.save_turned("build/layout/bitslice.gds", "doc/bitslice.png", 2000, labels=False)
