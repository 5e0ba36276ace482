"""Tests of the review table doc/design_review.rst."""
from pathlib import Path

import docutils.core
import docutils.nodes
import docutils.utils
import pytest

TABLE = Path(__file__).resolve().parents[1] / "doc" / "design_review.rst"
COLUMNS = ("Case", "Failing case", "Severity", "Fix or reason for none", "Covered by")
# Severities as the design review of the plan gives them; LU.b, MX1, MX2, CX1, ST1, PC1, SZ1,
# SR1, SR2, FT1 and RF1 each fail a binding row, a sign-off check or a fault catch, so they are high;
# MT1 and MT2 are checks of ours without the test of their verdict; SG1 and SG2 are gaps of a study.
SEVERITY = {"DR1": "high", "DR2": "medium", "DR3": "high", "DR4": "high", "DR5": "high",
            "DR6": "high", "DR7": "high", "DR8": "high", "DR9": "low", "DR10": "medium",
            "DR11": "high", "DR12": "high", "DR13": "medium", "DR15": "high", "DR16": "medium",
            "LU.b": "high", "MX1": "high", "MX2": "high", "CX1": "high", "ST1": "high",
            "PC1": "high", "SZ1": "high", "SR1": "high", "SR2": "high", "FT1": "high",
            "MT1": "medium", "MT2": "medium", "SG1": "medium", "SG2": "medium",
            "DR14": "high", "DR17": "low", "GB1": "high", "OV1": "medium", "RB1": "high",
            "HV1": "medium", "HV2": "medium", "HV3": "medium", "HV4": "low", "RF1": "high"}


def rows(text):
    """Rows of the one table in an RST text, as dicts by column; a parse problem raises."""
    settings = {"report_level": 5, "halt_level": 2, "warning_stream": False}
    try:
        tree = docutils.core.publish_doctree(text, settings_overrides=settings)
    except docutils.utils.SystemMessage as err:
        raise ValueError(f"the review table does not parse: {err}") from None
    tables = list(tree.findall(docutils.nodes.table))
    if len(tables) != 1:
        raise ValueError(f"expected one table, found {len(tables)}")
    header, *body = [[entry.astext().strip() for entry in row.findall(docutils.nodes.entry)]
                     for row in tables[0].findall(docutils.nodes.row)]
    if tuple(header) != COLUMNS:
        raise ValueError(f"columns {header}, expected {list(COLUMNS)}")
    return [dict(zip(COLUMNS, cells)) for cells in body]


def check(text):
    """Raise ValueError unless every case has one complete row with its severity."""
    found = {}
    for row in rows(text):
        case = row["Case"]
        if case in found:
            raise ValueError(f"case {case} has two rows")
        found[case] = row
        empty = [column for column in COLUMNS if not row[column]]
        if empty:
            raise ValueError(f"case {case!r}: empty {', '.join(empty)}")
    if set(found) != set(SEVERITY):
        raise ValueError(f"missing {sorted(set(SEVERITY) - set(found))}, "
                         f"unknown {sorted(set(found) - set(SEVERITY))}")
    for case, severity in SEVERITY.items():
        if found[case]["Severity"] != severity:
            raise ValueError(f"case {case}: severity {found[case]['Severity']!r}, expected {severity}")


def test_the_table_holds_every_case():
    check(TABLE.read_text())
    assert len(rows(TABLE.read_text())) == len(SEVERITY)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        check((TABLE.parent / "no_such_table.rst").read_text())


def replace_once(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def set_severity(text, case, value):
    """The text with one case's severity cell changed."""
    start = text.index(f"   * - {case}\n")
    at = text.index("     - low\n", start)
    return text[:at] + f"     -{' ' + value if value else ''}\n" + text[at + len("     - low\n"):]


GARBLED = {
    "a row without its last cell": lambda t: replace_once(
        t, "     - Nothing yet. Open as stretch:pout_2g45 and stretch:ampm.\n", ""),
    "an empty severity": lambda t: set_severity(t, "DR9", ""),
    "an empty covering cell": lambda t: replace_once(
        t, "     - Nothing yet. Open as stretch:pout_2g45 and stretch:ampm.\n", "     -\n"),
    "an unknown severity": lambda t: set_severity(t, "DR9", "lowish"),
    "a swapped severity": lambda t: set_severity(t, "DR9", "high"),
    "a missing case": lambda t: replace_once(t, "   * - DR7\n", "   * - DR7b\n"),
    "a case twice": lambda t: replace_once(t, "   * - DR7\n", "   * - DR6\n"),
    "a renamed column": lambda t: replace_once(t, "     - Covered by\n", "     - Tests\n"),
    "no table": lambda t: t.split(".. list-table::")[0],
    "two tables": lambda t: t + "\n" + t[t.index(".. list-table::"):],
}


@pytest.mark.parametrize("damage", GARBLED, ids=list(GARBLED))
def test_garbled_table_fails(damage):
    with pytest.raises(ValueError):
        check(GARBLED[damage](TABLE.read_text()))
