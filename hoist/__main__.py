"""hoist command line"""

import sys

from hoist import search

sys.exit(search.main())
