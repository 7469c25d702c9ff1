import math
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import overload_long  # noqa: E402
from measure import MeasureError  # noqa: E402

BACK = {"recovery_ms": 31.81, "mic_min_v": 0.6575, "vb_fvf_shift_mv": 99.43, "vb_fvf_peak_shift_mv": 130.3,
        "out_idle_v": 0.5958, "recovered": 1.0}


# noise burst

def test_noise_burst_level_band_and_ends():
    time, current = overload_long.noise_burst()
    assert time[0] == 0 and time[-1] == pytest.approx(1.0)
    assert current[0] == 0 and current[-1] == pytest.approx(0, abs=1e-18)
    # rms of the piecewise-linear current, from a finer grid
    fine = np.linspace(0, 1, 200001)
    assert math.sqrt(np.mean(np.interp(fine, time, current) ** 2)) == pytest.approx(10e-6 / math.sqrt(2), rel=1e-3)
    spectrum = np.abs(np.fft.rfft(current[:-1])) ** 2
    frequency = np.fft.rfftfreq(len(current) - 1, time[1])
    assert np.sum(spectrum[frequency > 60]) < 0.01 * np.sum(spectrum)
    assert np.sum(spectrum[frequency < 20]) > 0.2 * np.sum(spectrum)


def test_noise_burst_repeats_with_its_seed():
    assert np.array_equal(overload_long.noise_burst()[1], overload_long.noise_burst()[1])
    assert not np.allclose(overload_long.noise_burst(1)[1], overload_long.noise_burst(2)[1])


def test_noise_include_holds_every_point():
    time, current = overload_long.noise_burst()
    text = overload_long.noise_include(time, current)
    assert ".param noise_length=1\n" in text
    body = text.split("pwl(t,", 1)[1].replace("+", "").rstrip().rstrip(")")
    values = [float(word) for word in body.replace(",", " ").split()]
    assert len(values) == 2 * (len(time) + 2)
    assert values[:2] == [-1.0, 0.0] and values[-2:] == [2.0, 0.0]
    assert values[2 + 2 * 500 + 1] == pytest.approx(current[500], rel=1e-5)
    assert re.search(r"\)\n$", text)


# table

def make_run(folder, text):
    run = folder / "spec" / "overload_long" / "typ_burst_3.0_imic_5u"
    run.mkdir(parents=True)
    if text is not None:
        (run / "post.log").write_text(text)


def post_log(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_figures_of_a_run(tmp_path):
    make_run(tmp_path, post_log(BACK))
    assert overload_long.case_figures(str(tmp_path))["recovery_ms"] == pytest.approx(31.81)


@pytest.mark.parametrize("text", [None, "", "recovery_ms = 31.8\n", "measure.py overload_long: no column out\n"])
def test_run_without_its_figures_fails(tmp_path, text):
    make_run(tmp_path, text)
    with pytest.raises(MeasureError):
        overload_long.case_figures(str(tmp_path))


def test_no_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        overload_long.case_figures(str(tmp_path))


def test_table_rows():
    away = BACK | {"recovery_ms": 150.0, "recovered": 0.0}
    lines = overload_long.table([("typ", "15u", 3, BACK), ("slow", "5u", 4, away),
                                 ("fast", "5u", 3, "no figures")]).splitlines()
    assert len(lines) == 6
    assert lines[2] == "| typ | 15uA | 20 Hz, 10 uA peak, 0.5 s | 31.8 | 0.657 | 99.4 | yes |"
    assert lines[3] == "| slow | 5uA | noise below 50 Hz, 7 uA rms, 1 s | > 150 | 0.657 | 99.4 | no |"
    assert lines[4] == "| fast | 5uA | 20 Hz, 10 uA peak, 0.5 s | failed | failed | failed | failed |"
    assert lines[5] == "failed: fast 5uA burst 3: no figures"
