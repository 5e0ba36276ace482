"""Layout checks of the matrix that no extraction sees."""
from pathlib import Path

from larvix.layout import pcells


class CheckError(Exception):
    """The check cannot run."""


def report(name, check, *args):
    """Run a check, print its lines and return the exit code: 0 pass, 1 fail, 2 cannot run."""
    try:
        lines, passed = check(*args)
    except CheckError as error:
        print(f"{name}: FAIL: cannot run: {error}")
        return 2
    print("\n".join(lines))
    return 0 if passed else 1


def read_layout(path):
    """A GDS file's layout; a missing or unreadable file is a check that cannot run."""
    if not Path(path).is_file():
        raise CheckError(f"no GDS file {path}")
    try:
        return pcells.read_layout(path)
    except pcells.LayoutError as error:
        raise CheckError(str(error)) from None
