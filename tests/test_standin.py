"""Zero-area junction stand-in"""

import math
import os
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from wimcells import standin
from wimcells.replicas import LIBRARY, PDK_ROOT

CASES = ROOT / "tests" / "cases"

# Emission coefficient njs of sky130_fd_pr__nfet_01v8_lvt in the kit's model files
EMISSION = 1.2928

# Saturation current that BSIM4 gives a side with no area and no perimeter
DEFAULT_SATURATION = 1e-14


def cell_lines():
    return (CASES / "standin_cell.spice").read_text()


def test_zero_area_sides_get_the_tiny_area():
    print("mending the made-up extracted cell")
    text, count = standin.rewrite(cell_lines(), "standin_cell")
    lines = text.splitlines()
    assert count == 3
    assert "as=1e-06 ps=0" in lines[3]
    assert "ad=1e-06 pd=0 as=1e-06 ps=0" in lines[4]


def test_sides_with_area_or_perimeter_stay():
    print("checking that a side with a perimeter or a tiny area keeps its fields")
    text, _ = standin.rewrite(cell_lines(), "standin_cell")
    lines = text.splitlines()
    assert "as=3.6267 ps=43.31" in lines[2]
    assert "ad=0 pd=0.7 as=0 ps=0.5" in lines[5]
    assert "as=1e-09 ps=0" in lines[6]
    assert lines[7] == "C0 xn VSS 0.1f"


@pytest.mark.parametrize("line, message", [
    ("X0 a b c d sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 w=0.42 l=0.35", "fields ps="),
    ("X0 a b c d sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=abc ps=0 w=0.42 l=0.35", "is not a number"),
    ("X0 a b c d sky130_fd_pr__res_generic_po w=0.42 l=0.35", "not a kit fet"),
])
def test_garbled_device_line_fails(line, message):
    print(f"mending a garbled line: {line}")
    with pytest.raises(standin.StandinError, match=message):
        standin.rewrite(line + "\n", "garbled")


@pytest.mark.parametrize("values", [{"ss_0": 0.30, "ss_50": 0.10}, {"ss_50": 0.10, "ss_0": 0.30}])
def test_worst_of_a_max_row_is_the_highest(values):
    print(f"picking the worst of {values} for a max row")
    assert standin.worst(values, "max") == ("ss_0", 0.30)


@pytest.mark.parametrize("values", [{"ss_0": 0.90, "ss_50": 0.80}, {"ss_50": 0.80, "ss_0": 0.90}])
def test_worst_of_a_min_row_is_the_lowest(values):
    print(f"picking the worst of {values} for a min row")
    assert standin.worst(values, "min") == ("ss_50", 0.80)


def test_worst_of_nothing_fails():
    with pytest.raises(standin.StandinError, match="no figures"):
        standin.worst({}, "max")


@pytest.mark.parametrize("value, sense, bound, expected", [
    (0.2499, "max", 0.25, True), (0.2501, "max", 0.25, False),
    (0.7501, "min", 0.75, True), (0.7499, "min", 0.75, False),
])
def test_bound_just_inside_and_just_past(value, sense, bound, expected):
    print(f"judging {value} against {sense} {bound}")
    row = standin.Row("row", "bench", "key", ("ss_0",), bound, sense, "ss_0")
    assert standin.meets(value, row) is expected


def test_figure_is_read_from_the_post_output():
    assert standin.figure("low_max = 0.0141\nhigh_min = 0.99\n", "low_max", "case") == pytest.approx(0.0141)


@pytest.mark.parametrize("stdout, message", [("high_min = 0.99\n", "printed no low_max"),
                                             ("low_max = none\n", "is not a number")])
def test_missing_or_garbled_figure_fails(stdout, message):
    with pytest.raises(standin.StandinError, match=message):
        standin.figure(stdout, "low_max", "case")


def test_rows_come_with_their_bounds_and_corners():
    rows, _ = standin.load_rows(CASES / "standin_rows.toml", CASES / "standin_config.toml")
    assert rows == [standin.Row("standin_low_ss", "standin_ss", "low_max", ("ss_0", "ss_50"), 0.25, "max", "ss_0")]


@pytest.mark.parametrize("table, message", [
    ("standin_rows_unknown.toml", "is not a \\[\\[spec\\]\\] row"),
    ("standin_rows_wrong_corner.toml", "reference corner"),
    ("no_such_table.toml", "cannot read"),
    ("standin_deck.sp", "garbled"),
])
def test_bad_table_fails(table, message):
    with pytest.raises(standin.StandinError, match=message):
        standin.load_rows(CASES / table, CASES / "standin_config.toml")


def test_cells_of_the_deck():
    assert standin.cells_of((CASES / "standin_deck.sp").read_text()) == ["standin_cell"]


def test_missing_extracted_cell_fails(tmp_path, monkeypatch):
    print("running the stand-in with no extracted cells")
    monkeypatch.chdir(ROOT)
    with pytest.raises(standin.StandinError, match="cannot read the extracted standin_cell"):
        standin.main(["--table", str(CASES / "standin_rows.toml"), "--config", str(CASES / "standin_config.toml"),
                      "--extracted", str(tmp_path), "--out", str(tmp_path / "out")])


def spare_current(tmp_path, sides):
    """Return the current that one spare, drain and source on one grounded net, draws at ss, 0 C."""
    deck = f"""* one spare at ss, 0 C
.lib {PDK_ROOT / LIBRARY} ss
.temp 0
.options gmin=1e-16 abstol=1e-16
vb b 0 0.25
vg g 0 0
vd d 0 0
x0 d g d b sky130_fd_pr__nfet_01v8_lvt {sides} w=0.42 l=0.35
.control
op
print i(vd)
.endc
.end
"""
    (tmp_path / "spare.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "spare.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    lines = [line for line in done.stdout.splitlines() if line.strip().startswith("i(vd)")]
    assert len(lines) == 1, done.stdout
    return float(lines[0].split("=")[1])


def test_zero_area_side_draws_the_default_junction_current(tmp_path):
    """One zero-area source against the hand calculation of BSIM4's default junction, and mended.

    The well sits 0.25 V above the diffusion. The default junction passes
    1e-14 A (exp(0.25 V / (njs VT)) - 1) = 37.0 pA at 0 C; the drain, which
    keeps its area, adds its own small current, which a run with both sides
    drawn measures. Mended, the source draws less than 2 % of that.
    """
    drawn = "ad=0.0588 pd=0.7 as=0.0588 ps=0.7"
    zero = "ad=0.0588 pd=0.7 as=0 ps=0"
    both = spare_current(tmp_path, drawn)
    lone = spare_current(tmp_path, zero)
    mended_line, count = standin.rewrite(f"X0 d g d b sky130_fd_pr__nfet_01v8_lvt {zero} w=0.42 l=0.35\n", "spare")
    assert count == 1
    mended = spare_current(tmp_path, mended_line.split("lvt ")[1].split(" w=")[0])
    thermal = 8.617333262e-5 * 273.15
    hand = DEFAULT_SATURATION * math.expm1(0.25 / (EMISSION * thermal))
    zero_side = abs(lone) - abs(both) / 2
    print(f"zero-area source {zero_side * 1e12:.2f} pA, hand {hand * 1e12:.2f} pA; "
          f"both drawn {abs(both) * 1e12:.3f} pA; mended {abs(mended) * 1e12:.3f} pA")
    assert zero_side == pytest.approx(hand, rel=0.03)
    assert abs(mended) - abs(both) / 2 < 0.02 * hand
