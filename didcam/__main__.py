import sys

from didcam.cli import main

sys.exit(main())
