"""The datasheet generator's reading of a run (model/runfolder.py) on a hand-written values.csv and
configuration in tests/cases/ (datasheet_values.csv, datasheet_rows.toml): every row found at its own
corners, the worst figure chosen by its margin, and a missing row, a missing sample, a garbled number
or a garbled line refused."""
import os

import pytest

from model import ModelError, runfolder

CASES = os.path.join(os.path.dirname(__file__), "cases")
GOOD = open(os.path.join(CASES, "datasheet_values.csv")).read()


def run_folder(tmp_path, text):
    """A run folder holding only spec/values.csv with the given text."""
    (tmp_path / "spec").mkdir(exist_ok=True)
    (tmp_path / "spec" / "values.csv").write_text(text)
    return str(tmp_path)


@pytest.fixture
def rows():
    return {r.name: r for r in runfolder.rows(runfolder.load_config("datasheet_rows.toml", root=CASES))}


def test_where():
    assert runfolder.parse_where("tt") == ("tt", None, {})
    assert runfolder.parse_where("ss_hot_lowrc sample 17") == ("ss_hot_lowrc", 17, {})
    assert runfolder.parse_where("tt temp=-40 vdd=1.32 vddo=1.32") == ("tt", None, {"temp": -40, "vdd": 1.32, "vddo": 1.32})
    assert runfolder.parse_where("tt code_c=0.0") == ("tt", None, {"code_c": 0.0})
    for bad in ("", "tt sample", "tt sample x", "tt vdd=high", "tt stray"):
        with pytest.raises(ModelError):
            runfolder.parse_where(bad)


def test_good_run(tmp_path, rows):
    values = runfolder.read_values(run_folder(tmp_path, GOOD))
    found, absent, incomplete = runfolder.collect(rows.values(), values)
    assert absent == [] and incomplete == []
    # each row at its own corners only: the sampled row at tt (not ss_hot), the crossing at ss_hot
    assert sorted(found["gain_mismatch"]) == [("tt", 1), ("tt", 2), ("tt", 3)]
    assert list(found["headroom_hot_low"]) == [("ss_hot", None)]
    worst = {name: runfolder.worst(rows[name], f) for name, f in found.items()}
    assert (worst["gain"].value, worst["gain"].corner) == (107.38, "ss_hot")
    assert (worst["gain_mismatch"].value, worst["gain_mismatch"].sample) == (112.75, 2)
    assert worst["phase"].value == -10.9          # nearer to -20 than -3.8 is to either limit
    assert worst["headroom_hot_low"].value == 10.6


def test_missing_row_fails(tmp_path, rows):
    text = "\n".join(l for l in GOOD.splitlines() if not l.startswith("phase,")) + "\n"
    values = runfolder.read_values(run_folder(tmp_path, text))
    with pytest.raises(ModelError, match="phase"):
        runfolder.collect(rows.values(), values)
    found, absent, _ = runfolder.collect(rows.values(), values, partial=True)
    assert absent == ["phase"] and found["phase"] == {}


def test_missing_corner_or_sample_fails(tmp_path, rows):
    for drop in ("gain,ss_hot,", "gain_mismatch,tt sample 3,"):
        text = "\n".join(l for l in GOOD.splitlines() if not l.startswith(drop)) + "\n"
        values = runfolder.read_values(run_folder(tmp_path, text))
        with pytest.raises(ModelError, match="of"):
            runfolder.collect(rows.values(), values)


@pytest.mark.parametrize("bad", ["112.9x", "", "nan", "inf", "1e999"])
def test_garbled_number_fails(tmp_path, bad):
    text = GOOD.replace("gain,tt,112.9,", f"gain,tt,{bad},")
    assert text != GOOD
    with pytest.raises(ModelError, match="line 2"):
        runfolder.read_values(run_folder(tmp_path, text))


@pytest.mark.parametrize("edit", [
    ("row,where,value,unit,netlist", "row,where,value,unit"),         # header
    ("gain,tt,112.9,dBOhm,schematic", "gain,tt,112.9,dBOhm"),          # a field short
    ("gain,tt,112.9,dBOhm,schematic", ",tt,112.9,dBOhm,schematic"),    # no row name
    ("phase,tt,-10.9,deg,", "phase,tt sample,-10.9,deg,"),             # where without a number
])
def test_garbled_line_fails(tmp_path, edit):
    text = GOOD.replace(*edit)
    assert text != GOOD
    with pytest.raises(ModelError):
        runfolder.read_values(run_folder(tmp_path, text))


def test_twice_or_wrong_unit_fails(tmp_path, rows):
    for text in (GOOD + "gain,tt,112.0,dBOhm,schematic\n", GOOD.replace("gain,tt,112.9,dBOhm", "gain,tt,112.9,dB")):
        values = runfolder.read_values(run_folder(tmp_path, text))
        with pytest.raises(ModelError):
            runfolder.collect(rows.values(), values)


def test_no_values_file(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        runfolder.read_values(str(tmp_path))


def test_table_status(tmp_path, rows):
    """spec/table.md of a signoff sim run: each line matched to its row in the configuration's order,
    a row the run left out (the sampled one, run with no samples) skipped; a line of no row refused."""
    table = open(os.path.join(CASES, "datasheet_table.md")).read()
    run = run_folder(tmp_path, GOOD)
    (tmp_path / "spec" / "table.md").write_text(table)
    got = runfolder.table_status(run, list(rows.values()))
    assert got == {"gain": "met on the schematic", "phase": "met on the schematic",
                   "headroom_hot_low": "missed on the schematic"}
    (tmp_path / "spec" / "table.md").write_text(table.replace("Transimpedance phase", "Transimpedance angle"))
    with pytest.raises(ModelError, match="matches no row"):
        runfolder.table_status(run, list(rows.values()))
