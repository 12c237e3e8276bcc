import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import decisions  # noqa: E402
import irr  # noqa: E402

VDD = 1.2
STEP = 8e-6


def record(det_steps, fell_decided, fell_read, amp=16, phase=16):
    """Step clock rising at k STEP, det moving by its step within each high half, fell set after each fall."""
    steps = len(det_steps)
    time = np.arange(0, steps * STEP + 100e-9, 5e-9)
    clk = np.where((time % STEP) < STEP / 2, VDD, 0.0)
    clk[0] = 0.0
    index = np.minimum(time // STEP, steps - 1).astype(int)
    moved = ((time % STEP) >= STEP / 4) & ((time % STEP) < 7 * STEP / 8)
    det = 0.5 + np.where(moved, np.asarray(det_steps)[index], 0.0)
    fell = np.zeros_like(time)
    for k in range(steps):
        fall = k * STEP + STEP / 2
        fell[(time > fall + 20e-9) & (time <= fall + 1e-6)] = VDD * fell_decided[k]
        fell[(time > fall + 1e-6) & (time < (k + 1) * STEP + 20e-9)] = VDD * fell_read[k]
    columns = {"clk": clk, "det": det, "fell": fell}
    columns.update({name: np.full_like(time, 0.7) for name in decisions.HOLDCMP})
    columns["x"] = 0.7 + (det - 0.5)
    for bit in range(decisions.CODE_BITS):
        columns[f"a{bit}"] = np.full_like(time, VDD * ((amp >> bit) & 1))
        columns[f"p{bit}"] = np.full_like(time, VDD * ((phase >> bit) & 1))
    return time, columns


# KNOWN ANSWERS
def test_det_step_and_input_in_both_signs():
    time, columns = record([-3e-3, 2e-3, -1e-3], [1, 0, 1], [1, 0, 1])
    rows = decisions.decisions(time, columns, VDD, 0.0)
    assert [row["det_step_mv"] for row in rows] == pytest.approx([-3, 2, -1], abs=1e-6)
    assert [row["input_mv"] for row in rows] == pytest.approx([-3, 2, -1], abs=1e-6)
    assert [row["fell_decided"] for row in rows] == [1, 0, 1]
    assert decisions.summary(rows)["latch_changes"] == 0


def test_latch_change_is_counted():
    time, columns = record([-1e-3] * 4, [1, 0, 1, 1], [1, 1, 1, 0])
    rows = decisions.decisions(time, columns, VDD, 0.0)
    assert [(row["fell_decided"], row["fell_read"]) for row in rows] == [(1, 1), (0, 1), (1, 1), (1, 0)]
    assert decisions.summary(rows)["latch_changes"] == 2


def test_codes_and_start():
    time, columns = record([1e-3] * 6, [0] * 6, [0] * 6, amp=25, phase=6)
    rows = decisions.decisions(time, columns, VDD, 3 * STEP)
    assert len(rows) == 3
    assert rows[0]["time_us"] == pytest.approx(3.5 * STEP * 1e6, abs=0.01)
    assert (rows[0]["amp"], rows[0]["phase"]) == (25, 6)


def test_misread_settled_steps_in_both_signs():
    # -4 mV read as a rise and +4 mV read as a fall are misread; 2 mV either way is below the bar.
    time, columns = record([-4e-3, 4e-3, -4e-3, 4e-3, -2e-3, 2e-3], [0, 1, 1, 0, 0, 1], [0, 1, 1, 0, 0, 1])
    rows = decisions.decisions(time, columns, VDD, 0.0)
    assert [decisions.misread(row) for row in rows] == [True, True, False, False, False, False]
    assert decisions.summary(rows)["misread_compares"] == 2


def test_misread_follows_the_read_not_the_decision():
    time, columns = record([-5e-3, 5e-3], [1, 0], [0, 1])
    rows = decisions.decisions(time, columns, VDD, 0.0)
    assert decisions.summary(rows)["misread_compares"] == 2
    assert decisions.summary(rows)["latch_changes"] == 2


def test_det_step_is_taken_before_the_edges():
    # det kicked by 20 mV for 7 ns after each edge but the first leaves the settled step alone.
    time, columns = record([-4e-3, 4e-3], [1, 0], [1, 0])
    phase = time % STEP
    kicked = ((phase < 7e-9) & (time > STEP / 2)) | ((phase >= STEP / 2) & (phase < STEP / 2 + 7e-9))
    columns["det"] = columns["det"] + np.where(kicked, 20e-3, 0.0)
    rows = decisions.decisions(time, columns, VDD, 0.0)
    assert [row["det_step_mv"] for row in rows] == pytest.approx([-4, 4], abs=1e-6)
    assert decisions.summary(rows)["misread_compares"] == 0


def test_closest_step_picks_smallest_magnitude_in_either_order():
    rows = [{"det_step_mv": -0.2, "fell_decided": 1, "fell_read": 1},
            {"det_step_mv": 0.1, "fell_decided": 0, "fell_read": 0}]
    assert decisions.summary(rows)["closest_step_mv"] == pytest.approx(0.1)
    assert decisions.summary(rows[::-1])["closest_step_mv"] == pytest.approx(0.1)


# MISSING OR GARBLED INPUT
def test_missing_waveform_fails():
    time, columns = record([1e-3] * 3, [0] * 3, [0] * 3)
    del columns["o2"]
    with pytest.raises(decisions.DecisionError):
        decisions.decisions(time, columns, VDD, 0.0)


def test_record_without_a_read_compare_fails():
    time, columns = record([1e-3] * 3, [0] * 3, [0] * 3)
    with pytest.raises(decisions.DecisionError):
        decisions.decisions(time, columns, VDD, 10 * STEP)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(irr.MeasurementError):
        decisions.read(tmp_path / "absent.txt", VDD, 0.0)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk)\n0 1\n1e-9 nan?\n")
    with pytest.raises(irr.MeasurementError):
        decisions.read(garbled, VDD, 0.0)


def test_written_file_reads_back(tmp_path):
    time, columns = record([-1e-3, 1e-3, -1e-3], [1, 0, 1], [1, 0, 1])
    path = tmp_path / "decisions.txt"
    table = np.column_stack([time] + [columns[name] for name in decisions.COLUMNS])
    np.savetxt(path, table, header=" ".join(["time"] + list(decisions.COLUMNS)), comments="")
    rows = decisions.read(path, VDD, 0.0)
    assert [row["fell_read"] for row in rows] == [1, 0, 1]
    decisions.write(tmp_path / "decisions.csv", rows)
    assert (tmp_path / "decisions.csv").read_text().splitlines()[0].startswith("step,time_us")


# COMPARING TWO SEARCHES
def logged(tmp_path, name, reads, amps):
    rows = [{"step": k + 1, "time_us": 36.0 + 8 * k, "amp": amp, "phase": 16, "det_step_mv": -1.0,
             "input_mv": -1.0, "preamp_mv": 200.0, "fell_decided": read, "fell_read": read}
            for k, (read, amp) in enumerate(zip(reads, amps))]
    decisions.write(tmp_path / name, rows)
    return decisions.read_csv(tmp_path / name)


def test_same_searches_have_no_difference(tmp_path):
    first = logged(tmp_path, "a.csv", [1, 1, 0], [17, 18, 19])
    assert decisions.differences(first, first) == []


def test_first_difference_in_either_order(tmp_path):
    first = logged(tmp_path, "a.csv", [1, 1, 0, 1], [17, 18, 19, 18])
    second = logged(tmp_path, "b.csv", [1, 0, 1, 1], [17, 18, 17, 16])
    for one, other in ((first, second), (second, first)):
        changed = decisions.differences(one, other)
        assert changed[0][0]["step"] == 2 and changed[0][0]["fell_read"] == one[1]["fell_read"]


def test_a_shorter_search_differs(tmp_path):
    first = logged(tmp_path, "a.csv", [1, 1, 0], [17, 18, 19])
    second = logged(tmp_path, "b.csv", [1, 1], [17, 18])
    assert len(decisions.differences(first, second)) == 1
    assert len(decisions.differences(second, first)) == 1


def test_garbled_log_fails(tmp_path):
    (tmp_path / "bad.csv").write_text("step,time_us\n1,36\n")
    with pytest.raises(decisions.DecisionError):
        decisions.read_csv(tmp_path / "bad.csv")
    logged(tmp_path, "c.csv", [1], [17])
    text = (tmp_path / "c.csv").read_text().replace("200", "high")
    (tmp_path / "c.csv").write_text(text)
    with pytest.raises(decisions.DecisionError):
        decisions.read_csv(tmp_path / "c.csv")
    with pytest.raises(decisions.DecisionError):
        decisions.read_csv(tmp_path / "absent.csv")
