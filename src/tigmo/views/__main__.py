"""python -m tigmo.views {views,datasheet} [block] [--release]: the views stage without the main CLI."""
from __future__ import annotations

import argparse
import sys

from tigmo import TigmoError
from tigmo.views.stage import cli_datasheet, cli_views


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m tigmo.views")
    p.add_argument("verb", choices=("views", "datasheet"))
    p.add_argument("block", nargs="?", help="block name; all if omitted")
    p.add_argument("--release", action="store_true", help="views: also copy .sym/.lef/.va to docs/views/<block>/; datasheet: record the results in results/<block>/")
    args = p.parse_args(argv)
    try:
        (cli_views if args.verb == "views" else cli_datasheet)(args)
    except TigmoError as exc:
        print(f"tigmo {args.verb}: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
