# ----------------------------------------------------------------------------
# test_waves.py          wrdata and figure readers against ngspice
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tenon.measure import crossings
from tenon.waves import read_figures, read_wrdata

CASES = Path(__file__).parent / "cases"
NAMES = ["v(in)", "v(out)", "i(vin)"]
HEADER = " time            v(in)           v(out)         \n"
TAU = 1e-9
VDD = 1.8


def write(folder, text):
    path = folder / "wave.txt"
    path.write_text(text)
    return path


# ============================================================================
# wrdata
# ============================================================================

def test_case_file_columns():
    waves = read_wrdata(CASES / "rc_pulse.txt", NAMES)

    assert list(waves) == ["time"] + NAMES
    assert waves["time"].size == 101
    assert waves["time"][-1] == pytest.approx(8e-9)
    assert waves["v(in)"].max() == pytest.approx(VDD)


def test_case_file_all_columns():
    assert list(read_wrdata(CASES / "rc_pulse.txt")) == ["time"] + NAMES


def test_rc_step_through_ngspice(tmp_path):
    shutil.copy(CASES / "rc_pulse.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "rc_pulse.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr

    waves = read_wrdata(tmp_path / "rc_pulse.txt", NAMES)
    t = waves["time"]
    delay = (crossings(t, waves["v(out)"], VDD / 2, "rise")[0]
             - crossings(t, waves["v(in)"], VDD / 2, "rise")[0])
    assert delay == pytest.approx(math.log(2) * TAU, rel=0.01)

    # a source that delivers power reads negative
    charging = (t > 1.2e-9) & (t < 4.9e-9)
    assert np.all(waves["i(vin)"][charging] < 0)
    assert np.all(waves["i(vin)"][t > 5.2e-9] > 0)

    figures = read_figures(run.stdout)
    assert figures["delay"] == pytest.approx(delay, rel=1e-3)
    assert figures["swing"] == pytest.approx(waves["v(out)"].max()
                                             - waves["v(out)"].min(), rel=1e-4)


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="absent.txt"):
        read_wrdata(tmp_path / "absent.txt", NAMES)


@pytest.mark.parametrize("text, problem", [
    ("",                                                         "empty"),
    ("  \n\n",                                                   "empty"),
    (HEADER,                                                     "no data rows"),
    (" time v(in)\n 0 0\n 1e-9 1\n",                             "lacks v\\(out\\)"),
    (" time v(in) time v(out)\n 0 0 0 0\n",                      "one time column"),
    (" 0 0 0\n 1e-9 1 1\n",                                      "one time column"),
    (HEADER + " 0 0 0\n 1e-9 1\n",                               "row 2 has 2 columns"),
    (HEADER + " 0 0 0\n 1e-9 1 1 1\n",                           "row 2 has 4 columns"),
    (HEADER + " 0 0 0\n 1e-9 1.0.1 1\n",                         "non-numeric"),
    (HEADER + " 0 0 0\n 1e-9 nan 1\n",                           "NaN"),
    (HEADER + " 0 0 0\n 1e-9 1 1\n 1e-9 1 1\n",                  "does not increase"),
    (HEADER + " 0 0 0\n 2e-9 1 1\n 1e-9 1 1\n",                  "does not increase"),
])
def test_garbled_file(tmp_path, text, problem):
    path = write(tmp_path, text)
    with pytest.raises(ValueError, match=problem) as error:
        read_wrdata(path, ["v(in)", "v(out)"])
    assert str(path) in str(error.value)


# ============================================================================
# Printed figures
# ============================================================================

def test_case_log_figures():
    figures = read_figures((CASES / "rc_pulse.log").read_text())

    assert figures == {"delay": pytest.approx(6.933296e-10, rel=1e-6),
                       "swing": pytest.approx(1.76544, rel=1e-6)}


def test_later_figure_wins():
    assert read_figures("spe_ps = 12\nspe_ps = -31.5\n") == {"spe_ps": -31.5}


@pytest.mark.parametrize("text", [
    "spe_ps = \n",
    "spe_ps = 1.2.3\n",
    "spe_ps = nan\n",
    "spe_ps = 12 ps\n",
    "delay = 6.9e-10 targ=\n",
])
def test_garbled_figure(text):
    with pytest.raises(ValueError, match="spe_ps|delay"):
        read_figures("Circuit: loop\n" + text)


def test_no_figures():
    with pytest.raises(ValueError, match="no 'name = number'"):
        read_figures("Circuit: loop\nDoing analysis at TEMP = 27.0 and TNOM = 27.0\n")
