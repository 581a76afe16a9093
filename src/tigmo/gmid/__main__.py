"""python -m tigmo.gmid: the gmid verb until the main CLI carries it."""
import sys

from tigmo import TigmoError
from tigmo.gmid import main_gmid

try:
    raise SystemExit(main_gmid(sys.argv[1:]))
except TigmoError as exc:
    print(f"error: {exc}", file=sys.stderr)
    raise SystemExit(1)
