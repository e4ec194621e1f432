"""Entry point for python -m attempcontours."""

import sys

from .cli import main

sys.exit(main())
