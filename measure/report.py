"""Printing figures for signoff and failing loudly when they can't be made."""

import sys


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def run(main, bench):
    """Run a post script's main; a missing or unreadable input exits non-zero with the reason."""
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"{bench} figures failed: {error}", file=sys.stderr)
        sys.exit(1)
