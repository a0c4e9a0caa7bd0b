# ----------------------------------------------------------------------------
# __main__.py          command line of the block's storage plan
# ----------------------------------------------------------------------------
import sys

from . import BlockError, main

try:
    sys.exit(main())
except BlockError as exc:
    print(f"rfslices.block: {exc}", file=sys.stderr)
    sys.exit(1)
