# Wiring capacitance of extracted nets

import pytest

from conftest import ROOT
from rapt.analysis.net_caps import (TABLE_HEADER, NetlistError, estimate_table, estimate_totals, femtofarads,
                                    net_capacitance, read_capacitors, report)
from rapt.cli import main

CASE = ROOT / "tests" / "cases" / "net_caps.spice"


@pytest.mark.parametrize("text, expected", [("2.5f", 2.5), ("1.2e-15", 1.2), ("0.003p", 3.0), ("40a", 0.04),
                                            ("1nF", 1e6), ("5e-1fF", 0.5)])
def test_units(text, expected):
    assert femtofarads(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["2.5x", "1meg", "2.5m", "f", "1.2.3f", ""])
def test_garbled_values_fail(text):
    with pytest.raises(NetlistError):
        femtofarads(text)


def test_both_ends_count_and_self_capacitance_does_not():
    capacitors = read_capacitors(CASE)
    total, parts = net_capacitance(capacitors, "A")
    assert total == pytest.approx(4.2)
    assert parts == pytest.approx({"VSS": 3.0, "B": 1.2})
    total, parts = net_capacitance(capacitors, "B")
    assert total == pytest.approx(4.2) and parts == pytest.approx({"A": 1.2, "VSS": 3.0})


def test_largest_part_first_in_either_order():
    print(report(CASE, ["A", "B"]))
    assert report(CASE, ["A", "B"]) == ["A: 4.20 fF (3.00 to VSS, 1.20 to B)",
                                        "B: 4.20 fF (3.00 to VSS, 1.20 to A)"]


def test_unknown_net_fails():
    with pytest.raises(NetlistError, match="no capacitor"):
        report(CASE, ["nothing"])


def test_short_capacitor_line_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text("C0 A VSS\n")
    with pytest.raises(NetlistError, match="fewer than four"):
        read_capacitors(path)


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt cell A\nX0 A A A A sg13_lv_nmos w=1u l=1u\n.ends cell\n")
    with pytest.raises(NetlistError, match="no capacitor lines"):
        read_capacitors(path)


def test_command_fails_on_a_missing_netlist_or_net(tmp_path, capsys):
    assert main(["net-caps", str(tmp_path / "missing.spice"), "A"]) == 2
    assert main(["net-caps", str(CASE), "A", "nothing"]) == 2
    assert main(["net-caps", str(CASE), "A"]) == 0
    assert "A: 4.20 fF" in capsys.readouterr().out


# Estimate table
SMALL_ESTIMATE = {("A", "VSS"): 2.0, ("B", "VSS"): 0.5, ("A", "B"): 1.0}


def test_estimate_totals_count_an_entry_on_both_its_nets():
    assert estimate_totals(SMALL_ESTIMATE) == {"A": 3.0, "B": 1.5}


def test_estimate_table_of_a_known_netlist():
    table = estimate_table(CASE, SMALL_ESTIMATE)
    print(table)
    rows = ["A", "3.0", "4.2", "3.0", "1.2", "1.40", "B", "1.5", "4.2", "3.0", "1.2", "2.80"]
    columns = ["Net", "Estimate (fF)", "Extracted (fF)", "To VSS (fF)", "To other nets (fF)", "Extracted / estimate"]
    cells = columns + rows
    expected = [TABLE_HEADER, "", ".. list-table::", "   :header-rows: 1", ""]
    expected += [f"   {'*' if number % 6 == 0 else ' '} - {cell}" for number, cell in enumerate(cells)]
    assert table == "\n".join(expected) + "\n"


def test_estimate_net_missing_from_the_netlist_fails():
    with pytest.raises(NetlistError, match="net C has no capacitor"):
        estimate_table(CASE, {**SMALL_ESTIMATE, ("C", "VSS"): 1.0})


def test_estimate_table_fails_on_a_garbled_value(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace("0.003p", "0.003q"))
    with pytest.raises(NetlistError, match="0.003q"):
        estimate_table(path, SMALL_ESTIMATE)


def test_estimate_table_fails_without_a_capacitor_to_vss(tmp_path):
    path = tmp_path / "ground.spice"
    path.write_text(CASE.read_text().replace("VSS", "GND"))
    with pytest.raises(NetlistError, match="no capacitor to VSS"):
        estimate_table(path, SMALL_ESTIMATE)


def test_table_command_writes_only_a_whole_table(tmp_path, capsys):
    out = tmp_path / "table.rst"
    assert main(["net-caps", "--estimate-table", str(CASE), "--out", str(out)]) == 2
    assert not out.exists()
    assert "net a has no capacitor" in capsys.readouterr().err
    assert main(["net-caps", "--estimate-table", str(CASE), "A"]) == 2
    assert main(["net-caps", str(CASE), "--out", str(out)]) == 2
    assert main(["net-caps", str(CASE)]) == 2
    assert not out.exists()
