"""Finger files and the build"""

import os
import shutil
import stat

import pytest

from conftest import ROOT
from wimcells import build, fingers
from wimcells.fingers import FingersError

COMMITTED = ROOT / "sizing" / "fingers.toml"


def test_committed_file_says_how_it_was_made():
    first = COMMITTED.read_text().splitlines()[0]
    assert first.startswith("# ") and "sizing solver" in first


def test_build_never_rewrites_fingers(tmp_path):
    # Give the build a read-only copy and compare it afterwards
    copy = tmp_path / "fingers.toml"
    shutil.copy2(COMMITTED, copy)
    copy.chmod(stat.S_IRUSR | stat.S_IRGRP | stat.S_IROTH)
    before = (copy.read_bytes(), os.stat(copy).st_mtime_ns)
    print("building views from a read-only finger file")
    assert build.main(["--fingers", str(copy), "--out", str(tmp_path / "build")]) == 0
    assert (copy.read_bytes(), os.stat(copy).st_mtime_ns) == before
    assert COMMITTED.read_bytes() == before[0]
    assert (tmp_path / "build" / "tcl" / "st_not.tcl").is_file()


def test_build_stops_on_nokit(tmp_path, capsys):
    assert build.main(["--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("[unit\nnfet_width_nm = 420", "garbled"),
    ("[st_not]\n", "no \\[unit\\]"),
    ("[unit]\nnfet_width_nm = 0\npfet_width_nm = 420\nlength_nm = 350\n", "nfet_width_nm"),
])
def test_garbled_file_stops_with_its_name(tmp_path, text, message):
    path = tmp_path / "fingers.toml"
    path.write_text(text)
    with pytest.raises(FingersError, match=message) as error:
        fingers.load(path)
    assert str(path) in str(error.value)


def test_missing_file_stops(tmp_path):
    with pytest.raises(FingersError, match="cannot read"):
        fingers.load(tmp_path / "absent.toml")


def test_zero_count_stops_with_group_name(tmp_path):
    path = tmp_path / "fingers.toml"
    path.write_text(COMMITTED.read_text().replace("N1 = {parallel = 8", "N1 = {parallel = 0"))
    table = fingers.load(path)
    from wimcells.cells import st_not
    with pytest.raises(FingersError, match="st_not.N1.*parallel"):
        st_not.build(table, "merged")


def test_build_stops_on_garbled_file(tmp_path, capsys):
    path = tmp_path / "fingers.toml"
    path.write_text("this is not toml = = =")
    assert build.main(["--fingers", str(path), "--out", str(tmp_path / "build")]) == 2
    assert "garbled" in capsys.readouterr().err
