import sys

from titrello.cli import main

sys.exit(main())
