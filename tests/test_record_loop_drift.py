import pytest

import record_loop_drift
from model_system import RecordError

# sample, residual at 27, -40 and 85 C, output with the servos off and on at each, the moving
# peak on and the DC gain
ROWS = [
    "1 1.0e-4 -3.0e-4 2.0e-4 0.0118 -0.0354 0.0236 2.0e-5 -6.0e-5 4.0e-5 5.0e-4 118.0",
    "2 -2.0e-4 5.0e-4 -6.0e-4 -0.0236 0.0590 -0.0708 -4.0e-5 1.0e-4 -1.2e-4 9.0e-4 118.0",
]


def write_results(path, rows=ROWS):
    path.write_text("\n".join(rows) + "\n")
    return path


def test_known_worst(tmp_path):
    results = record_loop_drift.summarize(record_loop_drift.read_results(write_results(tmp_path / "r.txt"), [1, 2]))
    assert results["off_27c_worst_mv"] == pytest.approx(-23.6)
    assert results["off_27c_worst_sample"] == 2
    assert results["off_m40c_worst_mv"] == pytest.approx(59.0)
    assert results["off_m40c_worst_input_uv"] == pytest.approx(500.0)
    assert results["on_85c_worst_mv"] == pytest.approx(-0.12)
    assert results["on_85c_worst_input_uv"] == pytest.approx(-1.0169, rel=1e-4)
    assert results["on_moving_worst_mv"] == pytest.approx(0.9)
    assert results["on_moving_worst_sample"] == 2


def test_table_lists_every_temperature(tmp_path):
    results = record_loop_drift.summarize(record_loop_drift.read_results(write_results(tmp_path / "r.txt"), [1, 2]))
    text = record_loop_drift.table(results)
    assert "| -40 C | 59.000 (sample 2) | 500.0 | 0.100 (sample 2) | 0.8 |" in text
    assert len(text.splitlines()) == 5


def test_garbled_results_fail(tmp_path):
    rows = [ROWS[0], ROWS[1].replace("5.0e-4", "five")]
    with pytest.raises(RecordError):
        record_loop_drift.read_results(write_results(tmp_path / "r.txt", rows), [1, 2])


def test_short_row_fails(tmp_path):
    rows = [ROWS[0], ROWS[1].rsplit(" ", 1)[0]]
    with pytest.raises(RecordError):
        record_loop_drift.read_results(write_results(tmp_path / "r.txt", rows), [1, 2])


def test_missing_sample_fails(tmp_path):
    with pytest.raises(RecordError):
        record_loop_drift.read_results(write_results(tmp_path / "r.txt", ROWS[:1]), [1, 2])
