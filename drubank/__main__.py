import sys

from drubank.cli import main

sys.exit(main())
