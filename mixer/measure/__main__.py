# ----------------------------------------------------------------------------
# __main__.py
# python3 -m mixer.measure
# ----------------------------------------------------------------------------
"""python3 -m mixer.measure: the command line of mixer.measure.cli."""

import sys

from mixer.measure.cli import main

sys.exit(main())
