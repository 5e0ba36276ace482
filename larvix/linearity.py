"""Post script of the DAC's static bench: DNL and INL of the .dc code sweep."""
import math
import os
import sys
from pathlib import Path

CODES = 256
SWEEP = "static_iout.txt"


class LinearityError(Exception):
    pass


def read_sweep(path):
    """Output currents of the sweep's wrdata file, one per code, in amperes."""
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"missing {path}: the bench's .dc did not write its sweep")

    currents = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            code, current = (float(w) for w in words)
        except ValueError:
            raise LinearityError(f"{path.name} line {number}: not two numbers: {line!r}") from None
        if not (math.isfinite(code) and math.isfinite(current)):
            raise LinearityError(f"{path.name} line {number}: not finite: {line!r}")
        expected = len(currents)
        if abs(code - expected) > 1e-6:
            raise LinearityError(f"{path.name} line {number}: code {code:g}, expected {expected}")
        currents.append(current)

    if len(currents) != CODES:
        raise LinearityError(f"{path.name} holds {len(currents)} codes, expected {CODES}")
    return currents


def curves(currents):
    """Steps, DNL and INL in endpoint LSB, indexed by code; step k ends at code k, so
    steps[0] and dnl[0] are None."""
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    steps = [None] + [(currents[k] - currents[k - 1]) / lsb for k in range(1, len(currents))]
    dnl = [None] + [step - 1 for step in steps[1:]]
    inl = [(currents[k] - currents[0]) / lsb - k for k in range(len(currents))]
    return steps, dnl, inl


def figures(currents):
    """Endpoint DNL and INL, in LSB, with the codes of their worst."""
    if len(currents) != CODES:
        raise LinearityError(f"{len(currents)} currents, expected {CODES}")
    if not all(math.isfinite(i) for i in currents):
        raise LinearityError("a current is NaN or infinite")
    span = currents[-1] - currents[0]
    if span == 0:
        raise LinearityError("zero span: the output does not move with the code")
    if span < 0:
        raise LinearityError("the output falls with the code: is the current sense swapped?")

    lsb = span / (CODES - 1)
    steps, dnl, inl = curves(currents)
    worst_dnl = max(range(1, CODES), key=lambda k: abs(dnl[k]))
    worst_inl = max(range(CODES), key=lambda k: abs(inl[k]))

    return {
        "dnl_lsb": abs(dnl[worst_dnl]),
        "inl_lsb": abs(inl[worst_inl]),
        "min_step_lsb": min(steps[1:]),
        "lsb_ua": lsb * 1e6,
        "full_scale_ma": currents[-1] * 1e3,
        "dnl_128": dnl[128],
        "worst_dnl_code": worst_dnl,
        "worst_inl_code": worst_inl,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        run_dir = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise LinearityError("no run folder: give it as the argument or in SIGNOFF_DIR")
        result = figures(read_sweep(Path(run_dir) / SWEEP))
    except (LinearityError, OSError, ValueError) as err:
        print(f"linearity: {err}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
