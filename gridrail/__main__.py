# ------------------------------------------------------------------
# __main__.py : python -m gridrail
# ------------------------------------------------------------------

import sys

from gridrail.cli import main

sys.exit(main())
