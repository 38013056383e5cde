"""The command-line modules' one wrapper.  Their ``__main__`` tails run as

    with cli.entry():
        ...

which checks the kit first (PDK, PDK_ROOT: paths.check_kit) and turns bad
input (a ShiverError: the kit, an unknown corner, a missing netlist) into one
line on stderr and exit status 2, with no traceback and nothing written.
"""
import sys
from contextlib import contextmanager

from .paths import ShiverError, check_kit


@contextmanager
def entry(kit: bool = True):
    try:
        if kit:
            check_kit()
        yield
    except ShiverError as e:
        print(f"shiver: {e}", file=sys.stderr)
        raise SystemExit(2)
