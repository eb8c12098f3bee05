"""Command line of anshift."""

import sys

from anshift.cli import main

sys.exit(main())
