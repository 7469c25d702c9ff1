import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import crossings  # noqa: E402
from measure import MeasureError  # noqa: E402

FIGURES = {
    "idle": "power_uw = 4.77\nout_offset_mv = -0.87\nmic_v = 0.66\n",
    "ac": "transimpedance_db = 100.1\nlow_corner_hz = 61.5\nhigh_corner_hz = 150000\n",
    "stability": "tia_pm_deg = 80.2\nfb_crossover_hz = 5e4\nfvf_pm_deg = 61.3\ny_crossover_hz = 2e5\n"
                 "servo_pm_deg = 79.9\nsense_crossover_hz = 12.5\nservo_zero_ratio = 0.21\n",
    "thd": "thd_pct = 0.254\nheadroom_m2_mv = 300\n",
}


def make_runs(folder, texts=FIGURES):
    for bench, text in texts.items():
        run = folder / "spec" / bench / "typ_wcs_crossing_3_imic_5u_vdd_1.2"
        run.mkdir(parents=True)
        if text is not None:
            (run / "post.log").write_text(text)


def test_figures_read_as_printed(tmp_path):
    (tmp_path / "post.log").write_text("thd_pct = 0.254\n\nheadroom_m2_mv = -3e1\n")
    assert crossings.read_figures(str(tmp_path / "post.log")) == {"thd_pct": 0.254, "headroom_m2_mv": -30.0}


@pytest.mark.parametrize("text", ["", "thd_pct = 0.25\nmeasure.py thd: no fundamental\n", "thd_pct = nan\n",
                                  "thd_pct = 0.2x5\n", "thd_pct=\n"])
def test_garbled_figures_fail(tmp_path, text):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(MeasureError):
        crossings.read_figures(str(tmp_path / "post.log"))


def test_missing_figures_fail(tmp_path):
    with pytest.raises(MeasureError):
        crossings.read_figures(str(tmp_path / "post.log"))


def test_row_has_every_column_in_order(tmp_path):
    make_runs(tmp_path)
    figures, errors = crossings.collect(str(tmp_path))
    assert errors == []
    assert crossings.row_cells(figures) == ["100.10", "61.5", "150.0", "0.254", "-0.87", "80.2", "61.3", "79.9", "12.50", "0.210"]


def test_run_without_figures_is_failed(tmp_path):
    make_runs(tmp_path, FIGURES | {"stability": None})
    figures, errors = crossings.collect(str(tmp_path))
    assert len(errors) == 1 and errors[0].startswith("stability:")
    assert crossings.row_cells(figures) == ["100.10", "61.5", "150.0", "0.254", "-0.87", "failed", "failed", "failed", "failed", "failed"]


def test_run_short_of_a_column_is_failed(tmp_path):
    make_runs(tmp_path, FIGURES | {"idle": "power_uw = 4.77\n"})
    figures, errors = crossings.collect(str(tmp_path))
    assert len(errors) == 1 and "out_offset_mv" in errors[0]
    assert crossings.row_cells(figures)[4] == "failed"


def test_missing_or_doubled_run_is_failed(tmp_path):
    make_runs(tmp_path, {"idle": FIGURES["idle"]})
    (tmp_path / "spec" / "idle" / "other").mkdir()
    figures, errors = crossings.collect(str(tmp_path))
    assert figures == {}
    assert len(errors) == 4


def test_table_shows_failed_rows(tmp_path):
    make_runs(tmp_path)
    figures, _ = crossings.collect(str(tmp_path))
    lines = crossings.table([("ss, 1.32 V, 0 C, wcs passives", "5u", {}),
                             ("tt, 1.2 V, 27 C, wcs passives", "15u", figures)]).split("\n")
    assert len(lines) == 4
    assert lines[0].count("|") == len(crossings.COLUMNS) + 3
    assert lines[2] == "| ss, 1.32 V, 0 C, wcs passives | 5uA | " + " | ".join(["failed"] * len(crossings.COLUMNS)) + " |"
    assert lines[3].startswith("| tt, 1.2 V, 27 C, wcs passives | 15uA | 100.10 | 61.5 |")


def test_label_names_each_crossing():
    labels = [crossings.label(crossing) for crossing in crossings.nodeset.CROSSINGS]
    assert labels[:4] == ["ff, 1.08 V, 70 C, bcs passives", "ss, 1.32 V, 0 C, wcs passives",
                          "tt, 1.2 V, 27 C, wcs passives", "tt, 1.2 V, 27 C, bcs passives"]
    assert labels[4] == "tt, 1.08 V, 0 C, typical passives"
    assert labels[-1] == "ff, 1.32 V, 0 C, bcs passives"
    assert len(set(labels)) == len(labels) == 12


def test_report_marks_a_failed_run(tmp_path):
    make_runs(tmp_path / "good")
    make_runs(tmp_path / "bad", FIGURES | {"thd": None})
    cases = [(crossings.nodeset.CROSSINGS[0], "5u"), (crossings.nodeset.CROSSINGS[1], "15u")]
    text, failed = crossings.report(cases, [str(tmp_path / "good"), str(tmp_path / "bad")])
    lines = text.split("\n")
    assert failed
    assert "failed" not in lines[2] and lines[3].count("failed") == 1
    assert len(lines) == 5 and lines[4].startswith("failed: slow_high 15uA thd: ")
    assert crossings.report(cases[:1], [str(tmp_path / "good")])[1] is False
