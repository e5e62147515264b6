# python -m padmodels

import sys

from .cli import main

sys.exit(main())
