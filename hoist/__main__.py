"""hoist command line"""

import sys

from hoist import cli

sys.exit(cli.main())
