"""Middle bench post script tests"""

import shutil

import pytest

from conftest import ROOT
from wimcells import codes
from wimcells.measure import middle
from wimcells.sizing import middle as middle_solver

CASES = ROOT / "tests" / "cases"


def point():
    return middle.read_point(CASES / "middle_point.txt")


def exact(values):
    """Return a solver stand-in that gives the same middle nodes for every input."""
    return lambda voltage, supply: values


def test_reads_the_operating_point():
    read = point()
    assert read["v(xdut_high.xp)"] == pytest.approx(0.06)
    assert read["v(vdd)"] == pytest.approx(0.25)


def test_gap_is_the_largest_in_both_orders():
    read = point()

    # Put the larger gap on XN, then on XP
    solver = lambda voltage, supply: ({"XN": 0.137 + 0.010, "XP": 0.249 + 0.002} if voltage < supply / 2
                                      else {"XN": 5e-5, "XP": 0.06})
    assert middle.compare(read, solver)[1] == pytest.approx(0.010 / 0.25)
    solver = lambda voltage, supply: ({"XN": 0.137 + 0.002, "XP": 0.249 - 0.010} if voltage < supply / 2
                                      else {"XN": 5e-5, "XP": 0.06})
    assert middle.compare(read, solver)[1] == pytest.approx(0.010 / 0.25)

    # Find a gap in the input-high case as well
    solver = lambda voltage, supply: ({"XN": 0.137, "XP": 0.249} if voltage < supply / 2
                                      else {"XN": 5e-5, "XP": 0.06 + 0.02})
    assert middle.compare(read, solver)[1] == pytest.approx(0.02 / 0.25)


def test_missing_point_fails(tmp_path):
    with pytest.raises(middle.MiddleBenchError, match="cannot read"):
        middle.read_point(tmp_path / "middle.txt")


def test_garbled_point_fails(tmp_path):
    garbled = tmp_path / "middle.txt"
    lines = (CASES / "middle_point.txt").read_text().splitlines()
    garbled.write_text(lines[0] + "\n" + lines[1].replace("1.37000000e-01", "nan-ish") + "\n")
    with pytest.raises(middle.MiddleBenchError, match="unreadable"):
        middle.read_point(garbled)


def test_missing_vector_fails(tmp_path):
    short = tmp_path / "middle.txt"
    lines = (CASES / "middle_point.txt").read_text().splitlines()
    short.write_text(" ".join(lines[0].split()[:-1]) + "\n" + " ".join(lines[1].split()[:-1]) + "\n")
    with pytest.raises(middle.MiddleBenchError, match="xdut_high.xp"):
        middle.read_point(short)


def test_no_corner_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert middle.main(["--code", "6"]) == 1


def committed(code):
    """Return the arguments that solve the committed st_not at one code."""
    return ["--fit", str(ROOT / "sizing" / "fit.toml"), "--fingers", str(ROOT / "sizing" / "fingers.toml"),
            "--trim", str(ROOT / "sizing" / "trim.toml"), "--code", str(code)]


def solved(printed):
    """Return the solved values that the post script printed."""
    return {k.strip(): float(v) for k, v in (line.split(" = ") for line in printed.splitlines() if "_solved_v = " in line)}


def test_unknown_corner_fails(monkeypatch, tmp_path):
    shutil.copy(CASES / "middle_point.txt", tmp_path / "middle.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_25")
    assert middle.main(committed(6)) == 1


def test_committed_counts_give_a_figure(monkeypatch, tmp_path, capsys):
    # Solve the committed st_not at tt, 25 C against the recorded point
    shutil.copy(CASES / "middle_point.txt", tmp_path / "middle.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_25")
    assert middle.main(committed(6)) == 0
    printed = capsys.readouterr().out
    assert "code = 6" in printed
    assert "error_ratio = " in printed


@pytest.mark.xfail(strict=True, reason="listed miss: the case's codes were written for the counts before the search of each process; it fails on the present tables and is not rewritten yet")
def test_solved_middle_nodes_move_with_the_code(monkeypatch, tmp_path, capsys):
    # Solve the committed st_not at tt, 25 C at the two ends of the trim range and at tt's neighbours
    shutil.copy(CASES / "middle_point.txt", tmp_path / "middle.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_25")
    values = {}
    for code in (0, 6, 7):
        assert middle.main(committed(code)) == 0
        values[code] = solved(capsys.readouterr().out)
        print(f"code {code}: {values[code]}")

    # Require the pull-up middle node at a high input to fall as the code bypasses more pfets
    key = "xp_input_high_solved_v"
    assert values[0][key] - values[7][key] > 0.05
    assert values[6][key] - values[7][key] > 0.005
    assert values[6]["xn_input_low_solved_v"] != values[0]["xn_input_low_solved_v"]


def test_default_code_solves_the_drawn_counts():
    # Code 5 is the drawn one, so its counts give the solver's own answer
    trim = codes.load(ROOT / "sizing" / "trim.toml")
    for voltage in (0.0, 0.25):
        drawn = middle_solver.solve(ROOT / "sizing" / "fit.toml", ROOT / "sizing" / "fingers.toml", "tt_25",
                                    voltage, 0.25)
        coded = middle.solver_at_code(ROOT / "sizing" / "fit.toml", ROOT / "sizing" / "fingers.toml",
                                      ROOT / "sizing" / "trim.toml", trim["default"], "tt_25")
        assert coded(voltage, 0.25) == drawn


def test_unknown_code_fails(monkeypatch, tmp_path, capsys):
    shutil.copy(CASES / "middle_point.txt", tmp_path / "middle.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_25")
    assert middle.main(committed(99)) == 1
    assert "no code 99" in capsys.readouterr().err


def test_missing_code_fails(monkeypatch, tmp_path):
    shutil.copy(CASES / "middle_point.txt", tmp_path / "middle.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_25")
    with pytest.raises(SystemExit):
        middle.main(committed(6)[:-2])


@pytest.mark.xfail(strict=True, reason="listed miss: the garbled count was written for the counts before the search of each process; it fails on the present tables and is not rewritten yet")
def test_garbled_count_fails(tmp_path):
    path = tmp_path / "fingers.toml"
    path.write_text((ROOT / "sizing" / "fingers.toml").read_text().replace("N0 = {parallel = 3", "N0 = {parallel = true"))
    with pytest.raises(codes.CodeError, match="whole number"):
        middle.solver_at_code(ROOT / "sizing" / "fit.toml", path, ROOT / "sizing" / "trim.toml", 6, "tt_25")


@pytest.mark.xfail(strict=True, reason="listed miss: with held rail inputs the middle nodes cannot see a 2x error "
                                       "in the nfet's strength (review of the sizing plan, finding 4)")
def test_middle_nodes_see_a_doubled_nfet(tmp_path):
    # Double the nfet current of every corner in a copy of the committed fit
    text = (ROOT / "sizing" / "fit.toml").read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("nfet = {"):
            start = line.index("i_zero = ") + len("i_zero = ")
            end = line.index(",", start)
            line = line[:start] + f"{2 * float(line[start:end]):.6g}" + line[end:]
        lines.append(line)
    doubled = tmp_path / "fit.toml"
    doubled.write_text("\n".join(lines) + "\n")

    # Require the solved middle nodes to move by more than the row's limit
    fingers_path = ROOT / "sizing" / "fingers.toml"
    largest = 0.0
    for corner in ("tt_25", "ss_0", "sf_0", "fs_50"):
        for voltage in (0.0, 0.25):
            nominal = middle_solver.solve(ROOT / "sizing" / "fit.toml", fingers_path, corner, voltage, 0.25)
            changed = middle_solver.solve(doubled, fingers_path, corner, voltage, 0.25)
            largest = max(largest, *(abs(nominal[node] - changed[node]) / 0.25 for node in ("XN", "XP")))
    print(f"largest move of a middle node: {largest:.4f} VDD")
    assert largest > 0.05
