import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "counterparts.py")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.dirname(SCRIPT))

import counterparts  # noqa: E402


def known_text():
    with open(os.path.join(CASES, "counterparts_known.spice")) as handle:
        return handle.read()


def rows_of(text):
    return {label: (first, second, pct) for label, first, second, pct in
            counterparts.counterpart_rows(counterparts.read_capacitors(text, "column"))}


def run(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


def swap_outputs(text):
    return text.replace("outb", "@").replace("out", "outb").replace("@", "out")


def test_known_answer():
    rows = rows_of(known_text())
    assert rows["out / outb, in all"][0] == pytest.approx(5.701)
    assert rows["out / outb, in all"][1] == pytest.approx(5.95)
    assert rows["out-tail / outb-tail"][:2] == pytest.approx((0.5, 1.0))
    assert rows["out-tail / outb-tail"][2] == pytest.approx(50.0)
    assert rows["out-bl / outb-blb"][2] == 0.0
    assert rows["bl / blb, in all"][:2] == pytest.approx((10.4, 10.4))


def test_printed_figure(tmp_path):
    result = run(os.path.join(CASES, "counterparts_known.spice"))
    assert result.returncode == 0
    assert "counterpart_mismatch_pct = 50.000" in result.stdout
    assert "worst pair: out-tail / outb-tail" in result.stdout


def test_capacitor_outside_the_column_is_left_out():
    assert rows_of(known_text())["out / outb, in all"][0] < 10


def test_coupling_below_resolution_counts_as_matched():
    assert rows_of(known_text())["out-q / outb-q"][2] == 0.0


def test_unequal_values_in_both_orders(tmp_path):
    assert counterparts.mismatch_pct(0.5, 1.0) == pytest.approx(50.0)
    assert counterparts.mismatch_pct(1.0, 0.5) == pytest.approx(50.0)
    swapped = rows_of(swap_outputs(known_text()))
    assert swapped["out-tail / outb-tail"][:2] == pytest.approx((1.0, 0.5))
    assert swapped["out-tail / outb-tail"][2] == pytest.approx(50.0)
    path = tmp_path / "swapped.spice"
    path.write_text(swap_outputs(known_text()))
    assert "counterpart_mismatch_pct = 50.000" in run(str(path)).stdout


def test_worst_is_taken_wherever_it_lies(tmp_path):
    text = known_text().replace("Cw3 outb xsense_tail 1.0e-15", "Cw3 outb xsense_tail 0.55f")
    text = text.replace("Cw11 blb vss 10f", "Cw11 blb vss 5f")
    rows = rows_of(text)
    assert rows["bl / blb, in all"][2] > rows["out-tail / outb-tail"][2]
    path = tmp_path / "late_worst.spice"
    path.write_text(text)
    result = run(str(path))
    assert "worst pair: bl / blb, in all" in result.stdout
    assert f"counterpart_mismatch_pct = {100 * 5 / 10.4:.3f}" in result.stdout


def test_missing_net_fails():
    result = run(os.path.join(CASES, "counterparts_no_tail.spice"))
    assert result.returncode != 0
    assert "tail" in result.stderr
    assert "counterpart_mismatch_pct" not in result.stdout


def test_garbled_line_fails():
    result = run(os.path.join(CASES, "counterparts_garbled.spice"))
    assert result.returncode != 0
    assert "line 7" in result.stderr
    assert "counterpart_mismatch_pct" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "absent.spice"))
    assert result.returncode != 0


def test_capacitor_without_value_fails():
    with pytest.raises(counterparts.NetlistError):
        counterparts.read_capacitors(".subckt column a\nC1 out outb\n.ends\n", "column")


def test_column_inside_a_larger_cell():
    text = known_text().replace(".subckt column", ".subckt edge_column").replace(".ends column", ".ends edge_column")
    text = text.replace(" outb ", " xcolumn_outb ").replace(" out ", " xcolumn_out ")
    text = text.replace("xsense_tail", "xcolumn_xsense_tail")
    text = text.replace(".ends edge_column", "Cw16 xcolumn_xlatch_kept_out vss 3f\nCw17 xreplica_xsense_tail vss 3f\n.ends edge_column")
    rows = {label: (first, second, pct) for label, first, second, pct in
            counterparts.counterpart_rows(counterparts.read_capacitors(text, "edge_column"), "xcolumn")}
    assert rows == rows_of(known_text())
    with pytest.raises(counterparts.NetlistError):
        counterparts.counterpart_rows(counterparts.read_capacitors(text, "edge_column"))
