"""Trim calibration"""

import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from wimcells import calibrate, replicas
from wimcells.calibrate import CalibrationError, Points

CASES = ROOT / "tests" / "cases"
HEADER = "code,sweep,vddr_v,rin_v,rout_v"


def case(name):
    return CASES / f"calibrate_{name}.csv"


def rows(code, rise, fall, supply=0.25):
    """Return the rows of one code whose crossings land exactly on the shares `rise` and `fall`.

    Each crossing lies midway between two points 0.002 VDDR apart, one at
    the rail on each side of VDDR/2.
    """
    step = 0.001 * supply
    up = [(0, supply), (rise * supply - step, supply), (rise * supply + step, 0), (supply, 0)]
    down = [(supply, 0), (fall * supply + step, 0), (fall * supply - step, supply), (0, supply)]
    return ([f"{code},rise,{supply!r},{rin!r},{rout!r}" for rin, rout in up]
            + [f"{code},fall,{supply!r},{rin!r},{rout!r}" for rin, rout in down])


def write_case(folder, lines, name="sweeps.csv"):
    """Write a sweep file of the header and `lines`, and return its path."""
    path = folder / name
    path.write_text("\n".join([HEADER] + lines) + "\n")
    return path


def run(path, *options, capsys):
    """Return the exit status, output and error output of the command on one file."""
    status = calibrate.main([str(path), *options])
    captured = capsys.readouterr()
    print(captured.err, end="")
    print(captured.out, end="")
    return status, captured.out, captured.err


# Hand calculation

def test_hand_calculation():
    # Rise: 0.14 + (0.21 - 0.15) / (0.21 - 0.04) * 0.02 = 0.147059 V, 0.4902 of 0.3 V
    # Fall: 0.13 - (0.15 - 0.05) / (0.23 - 0.05) * 0.01 = 0.124444 V, 0.4148 of 0.3 V
    sweeps = calibrate.read(case("hand"))
    assert calibrate.crossing(sweeps[0]["rise"]) == pytest.approx(0.147059, abs=1e-6)
    assert calibrate.crossing(sweeps[0]["fall"]) == pytest.approx(0.124444, abs=1e-6)
    points = calibrate.switching_points(sweeps)[0]
    print(f"hand case: rise {points.rise_ratio:.4f}, fall {points.fall_ratio:.4f}")
    assert round(points.rise_ratio, 4) == 0.4902
    assert round(points.fall_ratio, 4) == 0.4148


def test_crossing_the_wrong_way_is_not_a_switching_point(tmp_path):
    # Start each output on the wrong side, so that it first crosses VDDR/2 against the sweep's edge
    lines = ["0,rise,0.25,0,0.05", "0,rise,0.25,0.05,0.2", "0,rise,0.25,0.1,0.25", "0,rise,0.25,0.15,0",
             "0,rise,0.25,0.25,0",
             "0,fall,0.25,0.25,0.2", "0,fall,0.25,0.2,0.05", "0,fall,0.25,0.15,0", "0,fall,0.25,0.1,0.25",
             "0,fall,0.25,0,0.25"]
    points = calibrate.switching_points(calibrate.read(write_case(tmp_path, lines)))[0]
    assert points == Points(pytest.approx(0.5), pytest.approx(0.5))


def test_hand_calculation_from_the_command(capsys):
    status, out, _ = run(case("hand"), capsys=capsys)
    assert status == 0
    assert out.splitlines() == ["code = 0", "rise_ratio = 0.490196", "fall_ratio = 0.414815"]


# Window

def test_window_edges_from_a_file():
    # Codes 0, 1, 3 and 4 have one point at 0.399 or 0.601, code 2 has 0.599 and 0.401
    points = calibrate.switching_points(calibrate.read(case("edges")))
    flags = {code: calibrate.inside(entry) for code, entry in points.items()}
    print("inside by code:", flags)
    assert flags == {0: False, 1: False, 2: True, 3: False, 4: False}
    assert points[1].fall_ratio == pytest.approx(0.399, abs=1e-9)
    assert points[4].fall_ratio == pytest.approx(0.601, abs=1e-9)
    assert calibrate.pick(points) == calibrate.Pick(2, points[2].rise_ratio, points[2].fall_ratio, True)


@pytest.mark.parametrize("rise, fall, inside", [
    (0.399, 0.45, False), (0.601, 0.45, False), (0.55, 0.399, False), (0.55, 0.601, False),
    (0.401, 0.599, True), (0.599, 0.401, True), (0.4, 0.6, True),
])
def test_window_edges_of_one_code(tmp_path, capsys, rise, fall, inside):
    path = write_case(tmp_path, rows(0, rise, fall))
    points = calibrate.switching_points(calibrate.read(path))[0]
    assert points.rise_ratio == pytest.approx(rise, abs=1e-9)
    assert points.fall_ratio == pytest.approx(fall, abs=1e-9)
    assert calibrate.inside(points) is inside
    status, out, _ = run(path, capsys=capsys)
    assert status == (0 if inside else 1)
    assert out.splitlines() == ["code = 0", f"rise_ratio = {rise:.6f}", f"fall_ratio = {fall:.6f}"]


# Pick

@pytest.mark.parametrize("name", ["two_inside_ab", "two_inside_ba"])
def test_nearer_of_two_inside_is_picked_in_either_row_order(name):
    chosen = calibrate.pick(calibrate.switching_points(calibrate.read(case(name))))
    print(name, chosen)
    assert chosen.code == 1
    assert chosen.inside
    assert chosen.rise_ratio == pytest.approx(0.53, abs=1e-9)
    assert chosen.fall_ratio == pytest.approx(0.47, abs=1e-9)


@pytest.mark.parametrize("near, far", [(0, 1), (1, 0)])
@pytest.mark.parametrize("reverse", [False, True])
def test_nearer_of_two_inside_is_picked_whichever_code_it_is(tmp_path, near, far, reverse):
    lines = {near: rows(near, 0.53, 0.47), far: rows(far, 0.58, 0.44)}
    order = sorted(lines, reverse=reverse)
    path = write_case(tmp_path, [line for code in order for line in lines[code]])
    assert calibrate.pick(calibrate.switching_points(calibrate.read(path))).code == near


@pytest.mark.parametrize("name", ["tie_ab", "tie_ba"])
def test_equal_distances_pick_the_lower_code_in_either_row_order(name):
    # Codes 1 (0.55, 0.55) and 2 (0.45, 0.45) lie 0.05 from 0.5 on both points
    chosen = calibrate.pick(calibrate.switching_points(calibrate.read(case(name))))
    print(name, chosen)
    assert chosen.code == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_larger_distance_is_broken_by_the_sum(reverse):
    entries = [(3, Points(0.55, 0.45)), (5, Points(0.55, 0.5))]
    points = dict(reversed(entries) if reverse else entries)
    assert calibrate.pick(points).code == 5


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("lower, upper", [((0.45, 0.45), (0.55, 0.55)), ((0.55, 0.55), (0.45, 0.45))])
def test_complete_tie_picks_the_lower_code(reverse, lower, upper):
    entries = [(2, Points(*lower)), (6, Points(*upper))]
    points = dict(reversed(entries) if reverse else entries)
    assert calibrate.pick(points).code == 2


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("near, far", [(0, 7), (7, 0)])
def test_nearest_outside_code_in_either_order(reverse, near, far):
    entries = [(near, Points(0.62, 0.55)), (far, Points(0.66, 0.55))]
    points = dict(reversed(entries) if reverse else entries)
    assert calibrate.pick(points) == calibrate.Pick(near, 0.62, 0.55, False)


def test_inside_code_beats_a_nearer_sum_outside():
    # Code 0 has the smaller sum but lies outside; code 1 lies inside
    points = {0: Points(0.5, 0.399), 1: Points(0.58, 0.42)}
    assert calibrate.pick(points).code == 1


@pytest.mark.parametrize("side", ["rise", "fall"])
@pytest.mark.parametrize("edge, inside", [(0.399, False), (0.401, True), (0.601, False), (0.599, True)])
def test_process_whose_best_code_lies_at_a_window_edge(tmp_path, capsys, side, edge, inside):
    # Put one point of code 1 at the edge and the other at 0.5, and codes 0 and 2 farther out
    points_of = {0: (0.35, 0.5), 1: (edge, 0.5), 2: (0.65, 0.5)}
    if side == "fall":
        points_of = {code: (other, point) for code, (point, other) in points_of.items()}
    path = write_case(tmp_path, [line for code, shares in points_of.items() for line in rows(code, *shares)])

    # Pick the process's code
    points = calibrate.switching_points(calibrate.read(path))
    chosen = calibrate.pick(points)
    print(f"{side} at {edge}: code {chosen.code}, rise {chosen.rise_ratio:.6f}, fall {chosen.fall_ratio:.6f}, "
          f"inside {chosen.inside}")
    assert chosen.code == 1
    assert (chosen.rise_ratio, chosen.fall_ratio) == pytest.approx(points_of[1], abs=1e-9)
    assert chosen.inside is inside

    # Carry the flag into the process's entry of codes.toml
    entry = tomllib.loads(replicas.codes_text({"sf": chosen}, {"sf": 0.25}))["process"]["sf"]
    print(f"codes.toml: {entry}")
    assert entry["code"] == 1
    assert entry["inside"] is inside

    # Exit 1 from the command on a pick outside the window
    status, out, err = run(path, capsys=capsys)
    assert status == (0 if inside else 1)
    rise, fall = points_of[1]
    assert out.splitlines()[-3:] == ["code = 1", f"rise_ratio = {rise:.6f}", f"fall_ratio = {fall:.6f}"]
    assert ("no code has both switching points inside 0.4 to 0.6" in err) is not inside


def test_no_code_inside(capsys):
    status, out, err = run(case("none_inside"), capsys=capsys)
    assert status == 1
    assert "no code has both switching points inside 0.4 to 0.6" in err
    assert "nearest is code 1" in err
    assert out.splitlines() == ["code = 1", "rise_ratio = 0.360000", "fall_ratio = 0.310000"]


def test_table_of_every_code(capsys):
    _, _, err = run(case("two_inside_ab"), capsys=capsys)
    table = [line.split() for line in err.splitlines() if line[:4].strip().isdigit()]
    assert table == [["0", "0.580000", "0.440000", "yes"],
                     ["1", "0.530000", "0.470000", "yes", "picked"],
                     ["2", "0.700000", "0.650000", "no"]]


# Codes that never switch

def test_code_that_never_switches_is_skipped(capsys):
    points = calibrate.switching_points(calibrate.read(case("never_switches")))
    assert points[1].rise_ratio is None and points[1].fall_ratio is not None
    assert points[3].fall_ratio is None and points[3].rise_ratio is not None
    status, out, err = run(case("never_switches"), capsys=capsys)
    assert status == 0
    assert out.splitlines()[0] == "code = 2"
    assert "code 1 is not a candidate: its output never falls through VDDR/2 on the rising sweep" in err
    assert "code 3 is not a candidate: its output never rises through VDDR/2 on the falling sweep" in err


def test_file_in_which_no_code_switches_fails(capsys):
    points = calibrate.switching_points(calibrate.read(case("no_switch")))
    with pytest.raises(CalibrationError, match="no code switches both ways"):
        calibrate.pick(points)
    status, out, err = run(case("no_switch"), capsys=capsys)
    assert status == 2
    assert out == ""
    assert "no code switches both ways" in err


def test_only_codes_that_never_switch_cannot_be_picked():
    with pytest.raises(CalibrationError, match="no code switches both ways"):
        calibrate.pick({0: Points(None, 0.5), 1: Points(0.5, None)})


# Bad input

@pytest.mark.parametrize("name, message", [
    ("missing_code", r"calibrate_missing_code\.csv: no sweeps of code 1; the codes must be 0 to 2"),
    ("garbled", r"calibrate_garbled\.csv: line 9: 1 field where the header names 5"),
    ("outside", r"calibrate_outside\.csv: line 6: RIN 0\.26 V lies outside the swept range of 0 to 0\.25 V"),
])
def test_bad_file_fails_with_a_clear_message(capsys, name, message):
    with pytest.raises(CalibrationError, match=message):
        calibrate.read(case(name))
    status, out, err = run(case(name), capsys=capsys)
    assert status == 2
    assert out == ""
    assert err.startswith("calibrate: ")


def good():
    """Return the rows of codes 0 and 1, both inside the window."""
    return rows(0, 0.58, 0.44) + rows(1, 0.53, 0.47)


def replaced(number, line):
    """Return the good rows with row `number` (0 for the first after the header) replaced."""
    lines = good()
    lines[number] = line
    return lines


# Line 1 is the header, line 2 the first row, and rows 0 to 3 of good() are the rising sweep of code 0
BAD = {
    "wrong header": (["code,sweep,vdd_v,rin_v,rout_v"] + good(), 1,
                     "the header must be code,sweep,vddr_v,rin_v,rout_v, got 'code,sweep,vdd_v,rin_v,rout_v'"),
    "extra field": ([HEADER] + replaced(1, "0,rise,0.25,0.14475,0.25,1"), 3, "6 fields where the header names 5"),
    "short row": ([HEADER] + replaced(1, "0,rise,0.25,0.14475"), 3, "4 fields where the header names 5"),
    "not a number": ([HEADER] + replaced(1, "0,rise,0.25,0.1447S,0.25"), 3, "rin_v '0.1447S' is not a number"),
    "empty field": ([HEADER] + replaced(1, "0,rise,0.25,0.14475,"), 3, "rout_v '' is not a number"),
    "not finite": ([HEADER] + replaced(1, "0,rise,0.25,0.14475,nan"), 3, "rout_v 'nan' is not finite"),
    "infinite": ([HEADER] + replaced(1, "0,rise,inf,0.14475,0.25"), 3, "vddr_v 'inf' is not finite"),
    "unknown sweep": ([HEADER] + replaced(1, "0,up,0.25,0.14475,0.25"), 3, "unknown sweep 'up'; a sweep is rise or fall"),
    "negative code": ([HEADER] + replaced(0, "-1,rise,0.25,0,0.25"), 2, "code '-1' is negative"),
    "fractional code": ([HEADER] + replaced(0, "0.5,rise,0.25,0,0.25"), 2, "code '0.5' is not a whole number"),
    "code not a number": ([HEADER] + replaced(0, "zero,rise,0.25,0,0.25"), 2, "code 'zero' is not a number"),
    "supply differs": ([HEADER] + replaced(5, "0,fall,0.26,0.11025,0"), 7,
                       "VDDR 0.26 V differs from the 0.25 V of the first row"),
    "supply zero": ([HEADER] + replaced(0, "0,rise,0,0,0.25"), 2, "VDDR 0 V is not above 0"),
    "supply negative": ([HEADER] + replaced(0, "0,rise,-0.25,0,0.25"), 2, "VDDR -0.25 V is not above 0"),
    "input below 0": ([HEADER] + replaced(4, "0,fall,0.25,-0.01,0"), 6,
                      "RIN -0.01 V lies outside the swept range of 0 to 0.25 V"),
    "input past the supply": ([HEADER] + replaced(3, "0,rise,0.25,0.251,0"), 5,
                              "RIN 0.251 V lies outside the swept range of 0 to 0.25 V"),
    "rise that stalls": ([HEADER] + replaced(2, "0,rise,0.25,0.14475,0"), 4,
                         "the rise sweep of code 0 goes from 0.14475 V to 0.14475 V; its inputs must rise strictly"),
    "fall that rises": ([HEADER] + replaced(6, "0,fall,0.25,0.2,0.25"), 8,
                        "the fall sweep of code 0 goes from 0.11025 V to 0.2 V; its inputs must fall strictly"),
    "one point": ([HEADER] + rows(0, 0.58, 0.44)[:4] + ["0,fall,0.25,0.25,0"] + rows(1, 0.53, 0.47), 6,
                  "the fall sweep of code 0 has 1 point; a sweep needs 2 or more"),
    "short rise": ([HEADER] + rows(0, 0.58, 0.44)[:3] + rows(0, 0.58, 0.44)[4:] + rows(1, 0.53, 0.47), "2 to 4",
                   "the rise sweep of code 0 runs from 0 V to 0.14525 V; a rising sweep runs from 0 V to 0.25 V"),
    "late fall": ([HEADER] + good()[:12] + ["1,fall,0.25,0.2,0"] + good()[13:], "14 to 17",
                  "the fall sweep of code 1 runs from 0.2 V to 0 V; a falling sweep runs from 0.25 V to 0 V"),
    "lacks a sweep": ([HEADER] + rows(0, 0.58, 0.44) + rows(1, 0.53, 0.47)[:4], None,
                      "code 1 has no fall sweep (its other sweep begins at line 10)"),
    "repeated sweep": ([HEADER] + good() + rows(0, 0.58, 0.44)[:4], 18,
                       "repeats the rise sweep of code 0, which begins at line 2"),
    "header only": ([HEADER], None, "no sweeps after the header"),
}


@pytest.mark.parametrize("name", BAD)
def test_bad_input_names_the_file_and_line(tmp_path, capsys, name):
    lines, line, message = BAD[name]
    path = tmp_path / "sweeps.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CalibrationError) as caught:
        calibrate.read(path)
    print(f"{name}: {caught.value}")

    # Name the file, then the line or lines, then what is wrong
    if line is None:
        where = f"{path}: "
    elif isinstance(line, str):
        where = f"{path}: lines {line}: "
    else:
        where = f"{path}: line {line}: "
    assert str(caught.value).startswith(where)
    assert message in str(caught.value)
    assert run(path, capsys=capsys)[0] == 2


@pytest.mark.parametrize("text", ["", "\n\n", "# only a comment\n"])
def test_empty_file_fails(tmp_path, capsys, text):
    path = tmp_path / "empty.csv"
    path.write_text(text)
    with pytest.raises(CalibrationError, match=f"{path}: the file is empty"):
        calibrate.read(path)
    assert run(path, capsys=capsys)[0] == 2


@pytest.mark.parametrize("kind", ["missing", "folder", "not text"])
def test_unreadable_file_fails(tmp_path, capsys, kind):
    path = tmp_path / "sweeps.csv"
    if kind == "folder":
        path.mkdir()
    elif kind == "not text":
        path.write_bytes(b"\xff\xfe\x00\x81code")
    with pytest.raises(CalibrationError, match="cannot read the replica sweeps"):
        calibrate.read(path)
    status, out, err = run(path, capsys=capsys)
    assert status == 2
    assert str(path) in err


def test_sweep_past_the_supply_by_rounding_is_accepted(tmp_path):
    # Accept an overshoot of a millionth of VDDR, as a simulator's last step can give
    lines = good()
    lines[3] = "0,rise,0.25,0.2500002,0"
    assert calibrate.read(write_case(tmp_path, lines))[0]["rise"].inputs[-1] == 0.2500002


def test_comments_blank_lines_and_spaces_are_skipped(tmp_path):
    lines = ["# die 17, wafer test at 25 C", ""] + [line.replace(",", ", ") for line in good()]
    path = tmp_path / "die.csv"
    path.write_text("\n".join(["# replica sweeps", HEADER] + lines) + "\n\n")
    assert calibrate.read(path) == calibrate.read(write_case(tmp_path, good(), "plain.csv"))


# Number of codes

def test_codes_option_requires_exactly_those_codes(tmp_path, capsys):
    path = write_case(tmp_path, good() + rows(2, 0.7, 0.65))
    assert sorted(calibrate.read(path, codes=3)) == [0, 1, 2]
    with pytest.raises(CalibrationError, match="no sweeps of code 3, 4; the codes must be 0 to 4"):
        calibrate.read(path, codes=5)
    with pytest.raises(CalibrationError, match="sweeps of code 2, but --codes 2 asks for codes 0 to 1"):
        calibrate.read(path, codes=2)
    assert run(path, "--codes", "3", capsys=capsys)[0] == 0
    assert run(path, "--codes", "5", capsys=capsys)[0] == 2
    assert run(path, "--codes", "2", capsys=capsys)[0] == 2
    assert run(path, "--codes", "0", capsys=capsys)[0] == 2


def test_codes_option_that_is_not_a_number_fails(tmp_path, capsys):
    path = write_case(tmp_path, good())
    with pytest.raises(SystemExit) as caught:
        calibrate.main([str(path), "--codes", "eight"])
    assert caught.value.code == 2
    assert "invalid int value" in capsys.readouterr().err


# Writing

def test_write_then_read_gives_the_same_sweeps(tmp_path):
    sweeps = calibrate.read(case("two_inside_ba"))
    path = tmp_path / "again.csv"
    calibrate.write(path, sweeps, notes=["Written by tests/test_calibrate.py"])
    again = calibrate.read(path)
    print(f"wrote and read {len(again)} codes")
    assert again == sweeps
    assert path.read_text().splitlines()[:2] == ["# Written by tests/test_calibrate.py", HEADER]


def test_write_keeps_every_digit(tmp_path):
    supply = 0.1 + 0.15
    rise = calibrate.Sweep(0, "rise", supply, (0.0, 1 / 3 * supply, supply), (supply, 0.1 + 0.2, 1e-17))
    fall = calibrate.Sweep(0, "fall", supply, (supply, 2 / 7 * supply, 0.0), (-1e-12, 0.2, supply))
    sweeps = {0: {"rise": rise, "fall": fall}}
    path = tmp_path / "digits.csv"
    calibrate.write(path, sweeps)
    assert calibrate.read(path) == sweeps


def test_write_refuses_a_mislabelled_sweep(tmp_path):
    rise = calibrate.Sweep(0, "rise", 0.25, (0.0, 0.25), (0.25, 0.0))
    with pytest.raises(CalibrationError, match="the fall entry of code 0 is not its fall Sweep"):
        calibrate.write(tmp_path / "bad.csv", {0: {"rise": rise, "fall": rise}})


# Command

def test_command_runs_as_a_module():
    result = subprocess.run([sys.executable, "-m", "wimcells.calibrate", str(case("two_inside_ab"))],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr, end="")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["code = 1", "rise_ratio = 0.530000", "fall_ratio = 0.470000"]
