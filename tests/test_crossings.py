import pytest

from benches.blocks import crossings

LOG = """Circuit: * run at ss, 1.32 v, 0 c
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 201
gain_low            =  1.993236e+01
lpf_khz_049 = 3.6507130000e+00
gain_low            =  1.996157e+01
peak_db_049 = -3.875434373e-08
Note: Simulation executed from .control section
"""


def run(returncode=0, printed="", log=LOG, bench="gain_ac", corner="ss_cold_hv"):
    return crossings.record(bench, corner, returncode, printed, log)


# READING

def test_figures_known():
    figures = crossings.read_figures(LOG)
    assert figures == {
        "gain_low": [19.93236, 19.96157],
        "lpf_khz_049": [3.650713],
        "peak_db_049": [-3.875434373e-08],
    }


def test_figures_skip_other_lines():
    assert crossings.read_figures("Doing analysis at TEMP = 27.0 and TNOM = 27.0\nNo. of Data Rows : 1\n") == {}


@pytest.mark.parametrize("line", ["lpf_khz = 3.6.5", "lpf_khz = nan", "lpf_khz = inf", "lpf_khz = -"])
def test_figures_garbled(line):
    with pytest.raises(crossings.RunError):
        crossings.read_figures(LOG + line + "\n")


def test_shown():
    assert crossings.shown([19.96157, 19.93236]) == "19.932..19.962"
    assert crossings.shown([3.650713, 3.650713]) == "3.6507"


# RUNS

def test_run_passes():
    result = run()
    assert result["reason"] == ""
    assert result["figures"]["lpf_khz_049"] == [3.650713]


def test_fallback_fails_even_when_signoff_passes():
    result = run(log=LOG.replace("Note: Dynamic gmin stepping completed", "Note: Transient op started"))
    assert "operating point" in result["reason"]
    assert result["figures"] == {}


def test_fallback_named_before_signoff_reason():
    result = run(returncode=1, printed="gain_ac ss_cold_hv: the measure corner found nothing; see x.log\n",
                 log=LOG + "Note: Transient op started\n")
    assert "operating point" in result["reason"]


def test_signoff_failure_keeps_its_reason():
    printed = ("gain_ac ss_bcs: 33 figures\n"
               "gain_ac ss_cold_hv: the measure corner found nothing, and other figures rest on it; see a/run.log\n")
    result = run(returncode=1, printed=printed)
    assert result["reason"] == "the measure corner found nothing, and other figures rest on it"
    assert result["figures"] == {}


def test_signoff_failure_without_a_line():
    assert "exited with 2" in run(returncode=2, printed="Traceback\n")["reason"]


def test_missing_log_fails():
    assert run(log=None)["reason"] == "no simulator log"


def test_empty_log_fails():
    assert run(log="Note: Simulation executed from .control section\n")["reason"] == "no figure was printed"


def test_garbled_log_fails():
    assert "not a number" in run(log=LOG + "lpf_khz_075 = 5.6.5\n")["reason"]


def test_figure_missing_at_one_corner_fails():
    runs = [run(corner="tt"), run(log=LOG.replace("lpf_khz_049 = 3.6507130000e+00\n", "")), run(bench="bias_dc")]
    crossings.mark_missing(runs)
    assert [one["reason"] for one in runs] == ["", "did not print lpf_khz_049", ""]


# TABLES

def test_table_marks_failed_and_missing_runs():
    runs = [run(corner="tt"), run(corner="ss_cold", log=None)]
    text = crossings.tables(runs, ["tt", "ss_cold", "ff_hot"])
    row = next(line for line in text.splitlines() if line.startswith("lpf_khz_049"))
    assert row.split() == ["lpf_khz_049", "3.6507", "failed", "not", "run"]
    assert "no simulator log" in text


def test_corners_of_the_configuration():
    names = crossings.corner_names(crossings.CONFIG)
    assert names[:3] == ["tt", "ss_cold", "ff_hot"]
    assert set(names[3:]) == {"ss_cold_hv", "ss_hot_lv", "ff_hot_lv", "ff_cold_hv", "ss_bcs", "ff_wcs"}
