# A signoff configuration that names a kit not on this machine. The drawer must refuse it and write
# nothing (tests/test_cells.py).
kind = "cells"
kit = "nokit"
