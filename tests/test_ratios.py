from fractions import Fraction

import pytest

from dartpump import DartpumpError, cli, ratios
from dartpump.published import Table, parse_cell

from .conftest import CASES, ROOT

FIXTURE = ROOT / "tests" / "fixtures" / "published_ratios.txt"
TABLES = CASES / "ratios"


def space(caps, blocks, labels):
    return ratios.constraint_space(caps, (tuple(blocks), tuple(labels)))


def test_one_capacitor_against_table():
    result = ratios.enumerate_ratios(1)
    assert result.ratios == [Fraction(1, 2), Fraction(1), Fraction(2)]
    assert result.ratios == Table(FIXTURE).row(1)


def test_two_capacitors_against_table():
    result = ratios.enumerate_ratios(2)
    published = Table(FIXTURE).row(2)
    assert len(published) == 7
    assert result.ratios == published


@pytest.mark.parametrize("caps, counts", [(1, (17, 10, 7, 4)), (2, (372, 139, 63, 14))])
def test_counts(caps, counts):
    result = ratios.enumerate_ratios(caps)
    assert (result.patterns, result.kept, result.spaces, result.classes) == counts


def test_pattern_counts_of_the_plan():
    # set partitions of the terminals, each node VIN, VOUT, VSS or internal
    assert sum(1 for _ in ratios.patterns(3)) == 10481


def test_example_networks_give_their_ratio():
    result = ratios.enumerate_ratios(2)
    for value, (first, second) in result.examples.items():
        assert ratios.ratio(ratios.constraint_space(2, first), ratios.constraint_space(2, second)) == value


def test_capacitor_shorted_in_both_phases_gives_no_ratio():
    # C1 sits between VIN and VOUT, then VOUT and VSS, which alone gives 1/2; C2 is shorted in both
    first = space(2, [0, 1, 2, 2], ["VIN", "VOUT", None])
    second = space(2, [0, 1, 2, 2], ["VOUT", "VSS", None])
    assert first.shorted == second.shorted == 0b10
    assert ratios.ratio(first, second) is None
    alone = ratios.ratio(space(1, [0, 1], ["VIN", "VOUT"]), space(1, [0, 1], ["VOUT", "VSS"]))
    assert alone == Fraction(1, 2)


def test_capacitor_shorted_in_one_phase_gives_ratio_one():
    first = space(1, [0, 1], ["VIN", "VOUT"])
    second = space(1, [0, 0], [None])
    assert ratios.ratio(first, second) == 1


def test_floating_capacitor_is_dropped():
    # C1 from VIN to a node that nothing else touches: no loop carries its charge
    floating = space(1, [0, 1], ["VIN", None])
    assert floating.floating == [0]
    # C1 and C2 in series from VIN to VSS: both carry charge
    assert space(2, [0, 1, 1, 2], ["VIN", None, "VSS"]).floating == []


def test_undetermined_ratio_gives_none():
    across = space(1, [0, 1], ["VIN", "VSS"])
    assert ratios.ratio(across, across) is None


def test_negative_ratio_gives_none():
    # v = 1 from VIN to VSS in phase 1 and v = -M from VSS to VOUT in phase 2, so M = -1
    first = space(1, [0, 1], ["VIN", "VSS"])
    second = space(1, [0, 1], ["VSS", "VOUT"])
    assert ratios.ratio(first, second) is None
    swapped = space(1, [0, 1], ["VOUT", "VSS"])
    assert ratios.ratio(first, swapped) == 1


def test_zero_capacitors_fail():
    with pytest.raises(DartpumpError, match="positive integer"):
        ratios.enumerate_ratios(0)


# PUBLISHED TABLE

@pytest.mark.parametrize("cell, expected", [
    ("1/3; 2; 3/2", [Fraction(1, 3), Fraction(2), Fraction(3, 2)]),
    ("\u00bd; \u00bc; \u2154", [Fraction(1, 2), Fraction(1, 4), Fraction(2, 3)]),
    ("$\\frac{1}{2}$ ; 1; 2", [Fraction(1, 2), Fraction(1), Fraction(2)]),
    ("$1/5; \\frac{3}{4}; 5$", [Fraction(1, 5), Fraction(3, 4), Fraction(5)]),
])
def test_every_notation_is_read(cell, expected):
    assert parse_cell(cell) == expected


@pytest.mark.parametrize("cell", ["1/3; two", "\\frac{1/8; 1/7", "1/3;; 2", "$1/2; 3", "1/0", "0.5", "-1/2"])
def test_anything_else_is_refused(cell):
    with pytest.raises(ValueError):
        parse_cell(cell)


def test_garbled_row_of_the_fixture_fails_alone():
    table = Table(FIXTURE)
    with pytest.raises(DartpumpError, match="row for 4 capacitors cannot be read"):
        table.row(4)
    assert table.row(5) is None


def test_garbled_fixture_line_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("# header\n1 1/2; 1; 2\n")
    with pytest.raises(DartpumpError, match=":2: expected a number of capacitors, a tab and a cell"):
        Table(path)
    path.write_text("1\t1/2; 1; 2\n1\t1/2\n")
    with pytest.raises(DartpumpError, match="a second row for 1 capacitors"):
        Table(path)


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(DartpumpError, match="no such fixture"):
        Table(tmp_path / "none.txt")


def test_command_prints_counts_and_differences(capsys):
    assert cli.main(["ratios", "--caps", "2", "--fixture", str(FIXTURE)]) == 0
    out = capsys.readouterr().out
    assert "single-phase patterns: 372" in out
    assert "distinct constraint spaces: 63" in out
    assert "found and not published: none" in out
    assert "published and not found: none" in out
    assert out.count(": phase 1 ") == 7


def test_command_with_a_missing_fixture_fails(tmp_path, capsys):
    assert cli.main(["ratios", "--caps", "1", "--fixture", str(tmp_path / "none.txt")]) == 1
    assert "no such fixture" in capsys.readouterr().err


@pytest.mark.parametrize("table, caps, status, verdict", [
    ("matches.txt", 1, 0, "published row matches"),
    ("differs.txt", 1, 3, "published row differs: 1 found and not published, 1 published and not found"),
    ("garbled_row.txt", 1, 4, "published row unreadable: "),
    ("matches.txt", 2, 0, "no published row: the table has no row for 2 capacitors"),
])
def test_command_exit_status_says_how_the_row_compares(table, caps, status, verdict, capsys):
    assert cli.main(["ratios", "--caps", str(caps), "--fixture", str(TABLES / table)]) == status
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last.startswith(verdict)

