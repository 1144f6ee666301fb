"""The datasheet generator's reading of a run (model/runfolder.py) on a hand-written values.csv and
configuration in tests/cases/ (datasheet_values.csv, datasheet_rows.toml): every row found at its own
corners, the worst figure chosen by its margin, and a missing row, a missing sample, a garbled number
or a garbled line refused. Then the amplitude loop's readers (model/datasheet.py) on a hand-written run
folder (tests/cases/alc_run/, configuration alc_rows.toml): "does not start" at Rx 400 kOhm only where the
start state does not start, every other missing figure or name refused; and the trim's reckoning."""
import math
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


# --- the amplitude loop (model/datasheet.py: ALC_FIGURES and its readers) ------------------------------
# tests/cases/alc_rows.toml holds the rows ALC_FIGURES names; tests/cases/alc_run/ a run folder with
# their values.csv and the alc bench's command.log at the five corners. At Rx 400 kOhm the start state
# does not start at ss_hot_lowrc (Re{Z_T}/Rtot below 1 there, RE_400K), and the run holds no row and no
# figure at 400 kOhm at that corner.

import shutil  # noqa: E402
import warnings  # noqa: E402

from model import RX_DESIGN, RX_FITTED  # noqa: E402

with warnings.catch_warnings():
    # the generator imports matplotlib (model/plots.py), which warns of its own use of older pyparsing names
    warnings.simplefilter("ignore", DeprecationWarning)
    from model import datasheet  # noqa: E402

ALC_RUN = os.path.join(CASES, "alc_run")
RE_400K = {"tt": 1.046, "ss_hot_lowrc": 0.553, "ss_cold_highrc": 1.262, "ff_cold_highrc": 1.611,
           "ff_cold_lowrc": 1.012}
ALC_VALUES = open(os.path.join(ALC_RUN, "spec", "values.csv")).read()


@pytest.fixture
def alc_config():
    config = runfolder.load_config("alc_rows.toml", root=CASES)
    return runfolder.rows(config), {b["name"]: b for b in config["bench"]}


@pytest.fixture
def alc_run(tmp_path):
    """A copy of the hand-written run folder, to edit."""
    shutil.copytree(ALC_RUN, tmp_path / "run")
    return tmp_path / "run"


def read_alc(run, rows, values_text=None, partial=False):
    if values_text is not None:
        (run / "spec" / "values.csv").write_text(values_text)
    values = runfolder.read_values(str(run))
    excused = datasheet.alc_excused(rows, RE_400K)
    found, absent, incomplete = runfolder.collect(rows, values, partial, excused)
    return datasheet.alc_figures(rows, found, datasheet.alc_logs(str(run)), RE_400K), absent, incomplete


def test_alc_table_matches_configuration(alc_config):
    rows, benches = alc_config
    assert datasheet.alc_listed(rows, benches) is True
    # the bench not listed and no row on it: no amplitude loop in the configuration
    other = [r for r in rows if r.bench != "alc"]
    assert datasheet.alc_listed(other, {"model": {}}) is False
    # rows on a bench the configuration does not list
    with pytest.raises(ModelError, match="does not list"):
        datasheet.alc_listed(rows, {"model": {}})


@pytest.mark.parametrize("edit, says", [
    (("alc_ripple_400k", "alc_ripple_fitted"), "alc_ripple_400k"),         # a row renamed on one side
    (("alc.pm_deg_400k", "alc.phase_margin_deg_400k"), "judges"),          # a figure renamed
    (("startup_margin_400k_all", "startup_margin_fitted"), "startup_margin_400k_all"),
])
def test_alc_name_moved_fails(tmp_path, edit, says):
    text = open(os.path.join(CASES, "alc_rows.toml")).read().replace(*edit)
    (tmp_path / "rows.toml").write_text(text)
    config = runfolder.load_config("rows.toml", root=str(tmp_path))
    with pytest.raises(ModelError, match=says):
        datasheet.alc_listed(runfolder.rows(config), {b["name"]: b for b in config["bench"]})


def test_alc_row_not_in_table_fails(tmp_path):
    text = open(os.path.join(CASES, "alc_rows.toml")).read() + (
        '\n[[spec]]\nname = "alc_amplitude"\nfigure = "alc.amplitude_ua"\nmax = 2\nunit = "uA"\n'
        'about = "Amplitude loop: the set amplitude"\n')
    (tmp_path / "rows.toml").write_text(text)
    config = runfolder.load_config("rows.toml", root=str(tmp_path))
    with pytest.raises(ModelError, match="alc_amplitude .* not in the table"):
        datasheet.alc_listed(runfolder.rows(config), {b["name"]: b for b in config["bench"]})


def test_alc_good_run(alc_run, alc_config):
    """Every row found (the 400 kOhm rows excused at ss_hot_lowrc alone), the judged figures from
    values.csv, the others from the logs, and 'does not start' where the start state does not."""
    rows, _ = alc_config
    assert datasheet.alc_excused(rows, RE_400K) == {
        name: {"ss_hot_lowrc": datasheet.not_starting(RE_400K)["ss_hot_lowrc"]}
        for name in ("alc_compression_400k", "alc_pm_400k", "alc_fc_400k", "alc_ripple_400k",
                     "alc_overshoot_400k", "alc_settle_400k")}
    # a judged figure is read from values.csv: change it there only
    alc, absent, incomplete = read_alc(alc_run, rows, ALC_VALUES.replace("alc_compression,tt,-0.42,",
                                                                         "alc_compression,tt,-0.43,"))
    assert absent == [] and incomplete == []
    assert alc[RX_DESIGN]["tt"]["compression_db"] == -0.43
    assert alc[RX_DESIGN]["ss_hot_lowrc"]["settle_us"] == 655
    assert alc[RX_DESIGN]["ff_cold_lowrc"]["pn_vctl_1k_dbc"] == -95.1      # from the log
    assert alc[RX_FITTED]["ss_hot_lowrc"] is None                          # does not start
    assert alc[RX_FITTED]["ff_cold_highrc"]["swing_mv"] == 210
    assert alc[RX_FITTED]["ff_cold_lowrc"]["pm_deg"] == 49.8
    assert alc[RX_FITTED]["tt"]["settle_us"] == 890
    assert all(alc[rx][c]["regulated"] == 1 for rx in alc for c in alc[rx] if alc[rx][c])


@pytest.mark.parametrize("drop", [
    "alc_compression_400k,tt,",            # at 400 kOhm where the start state starts
    "alc_overshoot_400k,ff_cold_lowrc,",   # Re{Z_T}/Rtot 1.012: it starts, barely
    "alc_settle,ss_hot_lowrc,",            # at 140 kOhm, where there is no reason
    "startup_margin_400k_all,ss_hot_lowrc,",
])
def test_alc_row_missing_without_reason_fails(alc_run, alc_config, drop):
    rows, _ = alc_config
    text = "\n".join(l for l in ALC_VALUES.splitlines() if not l.startswith(drop)) + "\n"
    assert text != ALC_VALUES
    with pytest.raises(ModelError, match="does not hold in full"):
        read_alc(alc_run, rows, text)
    if not drop.startswith("startup"):
        # a working folder (--partial) lets the Results table through, not the Amplitude control table
        with pytest.raises(ModelError, match="has no figure at"):
            read_alc(alc_run, rows, text, partial=True)


def test_alc_loop_on_its_clamp(alc_run, alc_config):
    """At tt the log says regulated_400k = 0 and prints no pm, fc or ripple at 400 kOhm: those rows are
    rightly missing there (on its clamp), the other figures are still read; without the log's word they
    are missing, and a clamp does not excuse a row on another figure."""
    rows, _ = alc_config
    log = alc_run / "spec" / "alc" / "tt" / "command.log"
    text = log.read_text().replace("regulated_400k = 1", "regulated_400k = 0")
    for gone in ("pm_deg_400k = 52.4\n", "fc_khz_400k = 1.38\n", "ripple_pct_400k = 0.052\n"):
        assert gone in text
        text = text.replace(gone, "")
    log.write_text(text)
    values = "\n".join(l for l in ALC_VALUES.splitlines()
                       if not l.startswith(("alc_pm_400k,tt,", "alc_fc_400k,tt,", "alc_ripple_400k,tt,"))) + "\n"
    (alc_run / "spec" / "values.csv").write_text(values)
    logs = datasheet.alc_logs(str(alc_run))
    excused = datasheet.alc_excused(rows, RE_400K, logs)
    assert set(excused["alc_pm_400k"]) == {"ss_hot_lowrc", "tt"} and "clamp" in excused["alc_pm_400k"]["tt"]
    found, absent, incomplete = runfolder.collect(rows, runfolder.read_values(str(alc_run)), False, excused)
    alc = datasheet.alc_figures(rows, found, logs, RE_400K)
    got = alc[RX_FITTED]["tt"]
    assert got["pm_deg"] is None and got["fc_khz"] is None and got["ripple_pct"] is None
    assert got["regulated"] == 0 and got["settle_us"] == 890
    with pytest.raises(ModelError, match="does not hold in full"):
        runfolder.collect(rows, runfolder.read_values(str(alc_run)), False, datasheet.alc_excused(rows, RE_400K))
    # a clamp excuses no row on a judged figure outside CLAMP_FREE
    short = "\n".join(l for l in values.splitlines() if not l.startswith("alc_overshoot_400k,tt,")) + "\n"
    (alc_run / "spec" / "values.csv").write_text(short)
    with pytest.raises(ModelError, match="does not hold in full"):
        runfolder.collect(rows, runfolder.read_values(str(alc_run)), False, excused)


def test_alc_figure_where_it_does_not_start_fails(alc_run, alc_config):
    rows, _ = alc_config
    with pytest.raises(ModelError, match="holds a figure at ss_hot_lowrc, where the start state does not start"):
        read_alc(alc_run, rows, ALC_VALUES + "alc_ripple_400k,ss_hot_lowrc,0.05,%,extracted\n")
    log = alc_run / "spec" / "alc" / "ss_hot_lowrc" / "command.log"
    log.write_text(log.read_text() + "pulling_ppm_400k = -2.5\n")
    with pytest.raises(ModelError, match="pulling_ppm_400k at ss_hot_lowrc"):
        read_alc(alc_run, rows, ALC_VALUES)


def test_alc_starts_where_the_run_says_it_does_not(alc_run, alc_config):
    """The model bench's Re{Z_T}/Rtot above 1 at ss_hot_lowrc: the missing rows there are missing."""
    rows, _ = alc_config
    values = runfolder.read_values(str(alc_run))
    excused = datasheet.alc_excused(rows, dict(RE_400K, ss_hot_lowrc=1.02))
    assert excused == {}
    with pytest.raises(ModelError, match="alc_fc_400k"):
        runfolder.collect(rows, values, False, excused)


@pytest.mark.parametrize("edit", [
    ("pn_1m_dbc = -121.9\n", ""),           # a printed figure missing at ss_cold_highrc
    ("regulated = 1\n", "regulated = 0.5\n"),
    ("pulling_ppm = -18.2", "pulling_ppm = -18.2x"),
])
def test_alc_log_garbled_fails(alc_run, alc_config, edit):
    rows, _ = alc_config
    log = alc_run / "spec" / "alc" / "ss_cold_highrc" / "command.log"
    text = log.read_text()
    assert edit[0] in text
    log.write_text(text.replace(*edit, 1))
    with pytest.raises(ModelError):
        read_alc(alc_run, rows)


def test_alc_bench_absent_fails(alc_run, alc_config):
    """The configuration lists the bench and the run folder lacks its logs: a failure, not a skip."""
    rows, _ = alc_config
    shutil.rmtree(alc_run / "spec" / "alc" / "ff_cold_highrc")
    with pytest.raises(ModelError, match="no log of the alc bench at ff_cold_highrc"):
        read_alc(alc_run, rows)
    shutil.rmtree(alc_run / "spec" / "alc")
    with pytest.raises(ModelError, match="no log of the alc bench"):
        datasheet.alc_logs(str(alc_run))


def test_alc_words_placeholders_refused():
    for words in ({"sensed_node": "", "set_point": "90 mV"}, {"sensed_node": "V2", "set_point": "  "}, {}):
        with pytest.raises(ModelError, match="placeholders"):
            datasheet.alc_words(words)
    filled = {"sensed_node": "V2, ahead of the gain control", "set_point": "90 mV of V2 amplitude at tt"}
    assert datasheet.alc_words(filled) is filled


# --- the trim sweep's reckoning ----------------------------------------------------------------------------

def test_trim_law():
    """The master current's law as the bias schematic's note states it."""
    assert datasheet.trim_law() == pytest.approx((50e-6, 0.64, 0.04, 0.005), rel=1e-12)


def test_trim_margins():
    """|Z_T|/Rtot with Rtot = 140 kOhm + Re{Zin} + Re{Zout} of the corner's record; a record whose Rtot
    disagrees with its own Zin and Zout is refused."""
    record = {"zin_ohm": [98.0, -40.0], "zout_ohm": [541.7, 120.0], "figures": {"rtot_kohm": 140.6397},
              "folder": "case"}
    sweep = {"tt": {"zt_db": [100 + 20 * math.log10(1.4063970), 112.0]}}
    margins, rtot, rio = datasheet.trim_margins(sweep, {"tt": record})
    assert rtot["tt"] == pytest.approx(140639.7) and rio["tt"] == pytest.approx(639.7)
    assert margins["tt"][0] == pytest.approx(1.0, rel=1e-9)
    assert margins["tt"][1] == pytest.approx(10 ** (112 / 20) / 140639.7, rel=1e-12)
    record["figures"]["rtot_kohm"] = 140.7
    with pytest.raises(ModelError, match="Rtot"):
        datasheet.trim_margins(sweep, {"tt": record})
