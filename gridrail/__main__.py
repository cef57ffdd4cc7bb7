# ------------------------------------------------------------------
# __main__.py : python -m gridrail
# ------------------------------------------------------------------

import signal
import sys

# Ctrl-C while the package loads has no verb to name yet.
try:
    from gridrail.cli import main
except KeyboardInterrupt:
    print("gridrail: interrupted while loading; no file was replaced", file=sys.stderr)
    sys.exit(128 + signal.SIGINT)

sys.exit(main())
