"""Layout checks of the matrix that no extraction sees."""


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
