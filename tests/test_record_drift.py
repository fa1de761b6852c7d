import pathlib
import subprocess
import sys

import pytest

import record_drift

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SCRIPT = pathlib.Path(record_drift.__file__)

# Per case file: trim code, residual at 27, -40 and 85 C (mV), drift to -40 and 85 C (uV/C)
KNOWN = {
    1: (31, 0.100, -0.235, 0.390, 5.0, 5.0),
    2: (24, -0.300, -0.032, -0.996, -4.0, -12.0),
    3: (40, 0.200, 0.200, 0.200, 0.0, 0.0),
    4: (33, 0.000, 0.670, -0.580, -10.0, -10.0),
}


def write_run(work, cases=(1, 2, 3, 4)):
    """A signoff sim output folder whose sample N holds the case file cases[N - 1]."""
    for number, case in enumerate(cases, 1):
        folder = work / "spec" / "drift" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        name = case if isinstance(case, str) else f"drift_sample_{case}.txt"
        (folder / "run.log").write_text((CASES / name).read_text())
    return work


def test_case_files_hold_the_known_figures():
    for case, (code, typical, cold, hot, drift_cold, drift_hot) in KNOWN.items():
        figures = record_drift.read_log(CASES / f"drift_sample_{case}.txt")
        assert figures["trim_code"] == code
        assert figures["residual_85c_mv"] == hot
        assert figures["drift_m40c_uv_per_c"] == pytest.approx((cold - typical) / -67 * 1e3)
        assert figures["drift_85c_uv_per_c"] == pytest.approx((hot - typical) / 58 * 1e3)


def test_known_spread(tmp_path, figures):
    printed = figures(record_drift.main, write_run(tmp_path))
    assert printed["samples"] == 4
    assert printed["trim_code_min"] == 24
    assert printed["trim_code_max"] == 40

    assert printed["residual_27c_worst_mv"] == pytest.approx(-0.300)
    assert printed["residual_27c_sigma_mv"] == pytest.approx(0.216025, rel=1e-5)
    assert printed["residual_m40c_worst_mv"] == pytest.approx(0.670)
    assert printed["residual_m40c_mean_mv"] == pytest.approx(0.15075, rel=1e-5)
    assert printed["residual_m40c_sigma_mv"] == pytest.approx(0.389122, rel=1e-5)
    assert printed["residual_85c_worst_mv"] == pytest.approx(-0.996)
    assert printed["residual_85c_mean_mv"] == pytest.approx(-0.2465, rel=1e-5)
    assert printed["residual_85c_sigma_mv"] == pytest.approx(0.652551, rel=1e-5)

    assert printed["drift_m40c_worst_uv_per_c"] == pytest.approx(-10.0, rel=1e-5)
    assert printed["drift_m40c_mean_uv_per_c"] == pytest.approx(-2.25, rel=1e-5)
    assert printed["drift_m40c_sigma_uv_per_c"] == pytest.approx(6.34429, rel=1e-5)
    assert printed["drift_85c_worst_uv_per_c"] == pytest.approx(-12.0, rel=1e-5)
    assert printed["drift_85c_mean_uv_per_c"] == pytest.approx(-4.25, rel=1e-5)
    assert printed["drift_85c_sigma_uv_per_c"] == pytest.approx(8.09835, rel=1e-5)


# The largest magnitude is negative at 27 and 85 C and positive at -40 C, so a plain max or min
# picks another sample.
@pytest.mark.parametrize("cases", [(1, 2, 3, 4), (4, 3, 2, 1)])
def test_worst_found_in_either_order(tmp_path, figures, cases):
    printed = figures(record_drift.main, write_run(tmp_path, cases))
    sample = {case: number for number, case in enumerate(cases, 1)}
    assert printed["residual_27c_worst_mv"] == pytest.approx(-0.300)
    assert printed["residual_27c_worst_sample"] == sample[2]
    assert printed["residual_m40c_worst_mv"] == pytest.approx(0.670)
    assert printed["residual_m40c_worst_sample"] == sample[4]
    assert printed["residual_85c_worst_mv"] == pytest.approx(-0.996)
    assert printed["residual_85c_worst_sample"] == sample[2]
    assert printed["drift_m40c_worst_uv_per_c"] == pytest.approx(-10.0, rel=1e-5)
    assert printed["drift_m40c_worst_sample"] == sample[4]
    assert printed["drift_85c_worst_uv_per_c"] == pytest.approx(-12.0, rel=1e-5)
    assert printed["drift_85c_worst_sample"] == sample[2]


def test_table_for_the_datasheet(tmp_path, capsys):
    table = tmp_path / "drift_table.md"
    assert record_drift.main([str(write_run(tmp_path / "run")), "--table", str(table)]) == 0
    capsys.readouterr()
    rows = table.read_text().splitlines()
    assert len(rows) == 5
    assert rows[2].startswith("| 27 C | 0.000 | 0.216 | -0.300 (sample 2) |")
    assert rows[3] == "| -40 C | 0.151 | 0.389 | 0.670 (sample 4) | -2.25 | 6.34 | -10.00 (sample 4) |"
    assert rows[4].startswith("| 85 C |")
    assert rows[4].endswith("| 0.653 | -0.996 (sample 2) | -4.25 | 8.10 | -12.00 (sample 2) |")


def edit(work, number, old, new):
    log = work / "spec" / "drift" / f"tt_sample_{number}" / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


@pytest.mark.parametrize("change, message", [
    (lambda work: (work / "spec" / "drift" / "tt_sample_4").rename(work / "spec" / "drift" / "other"),
     "3 samples, 4 expected"),
    (lambda work: (work / "spec" / "drift" / "tt_sample_3" / "run.log").unlink(), "no log"),
    (lambda work: (work / "spec" / "drift" / "tt_sample_2").rename(work / "spec" / "drift" / "tt_sample_5"),
     "sample 2 is missing"),
    (lambda work: edit(work, 2, "trim_code = 24\n", ""), "no trim_code"),
    (lambda work: edit(work, 4, "residual_m40c_mv = 0.67\n", "residual_m40c_mv = 0.67\nresidual_m40c_mv = 0.1\n"),
     "printed twice"),
    (lambda work: edit(work, 1, "drift_m40c_uv_per_c = 5\n", "drift_m40c_uv_per_c = -5\n"), "residuals give 5"),
    (lambda work: edit(work, 2, "drift_85c_uv_per_c = -12\n", "drift_85c_uv_per_c = -6\n"), "residuals give -12"),
    (lambda work: edit(work, 3, "residual_27c_mv = 0.2\n", "residual_27c_mv = nan\n"), "residual_27c_mv is nan"),
])
def test_bad_run_fails(tmp_path, capsys, change, message):
    work = write_run(tmp_path)
    change(work)
    assert record_drift.main([str(work), "--samples", "4"]) == 1
    output = capsys.readouterr().out
    assert output.startswith("error:")
    assert message in output
    assert " = " not in output


def test_garbled_sample_fails(tmp_path, capsys):
    work = write_run(tmp_path, (1, 2, "drift_sample_garbled.txt", 4))
    assert record_drift.main([str(work)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("error:")
    assert "tt_sample_3" in output and "residual_85c_mv is ''" in output


def test_missing_run_fails(tmp_path, capsys):
    assert record_drift.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("error: no drift runs")


@pytest.mark.parametrize("cases", [(), (1,)])
def test_too_few_samples_fail(tmp_path, capsys, cases):
    (tmp_path / "spec" / "drift").mkdir(parents=True)
    write_run(tmp_path, cases)
    assert record_drift.main([str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("error:")
    assert f"{len(cases)} mismatch samples" in output


def test_exit_status_of_the_script(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.startswith("error: no drift runs")
