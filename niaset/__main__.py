import sys

from niaset.cli import main

sys.exit(main())
