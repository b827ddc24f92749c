import sys

from figard.cli import main

sys.exit(main())
