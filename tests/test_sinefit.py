import math
import pathlib

import numpy
import pytest

import sinefit

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREQUENCY = 2.5e6
SEGMENT = 3.2e-6
START = 2e-6


def write_sweep(path, gains_db, step=2e-9, source_amplitude=2e-3, invert=True):
    """A sweep record: calibration until START, then each code held for SEGMENT."""
    end = START + SEGMENT * len(gains_db)
    times = numpy.arange(0, end, step)
    source = source_amplitude * numpy.sin(2 * math.pi * FREQUENCY * times)
    code = numpy.clip(numpy.floor((times - START) / SEGMENT), 0, len(gains_db) - 1)
    calibrated = (times >= START).astype(float)
    gain = numpy.array([10 ** (gains_db[int(value)] / 20) for value in code])
    output = (-1 if invert else 1) * gain * source + 0.004
    columns = numpy.column_stack([times, output, times, source, times, code, times, calibrated])
    path.write_text("".join(" ".join(f"{x:.12e}" for x in row) + "\n" for row in columns))
    return path



def ideal_gains():
    return [3.0 * value for value in range(15)] + [42.0]


def test_exact_steps_read_zero_error(tmp_path, figures):
    printed = figures(sinefit.main, write_sweep(tmp_path / "s.dat", ideal_gains()))
    assert printed["step_err_db"] == pytest.approx(0.0, abs=1e-3)
    assert printed["repeat_db"] == pytest.approx(0.0, abs=1e-3)
    assert printed["sweep_gain_c1_db"] == pytest.approx(3.0, abs=1e-3)


def test_gain_of_two_reads_six_db(tmp_path, figures):
    gains = ideal_gains()
    gains[0] = 20 * math.log10(2.0)
    printed = figures(sinefit.main, write_sweep(tmp_path / "s.dat", gains))
    assert printed["sweep_gain_c0_db"] == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("high_first", [True, False])
def test_worst_step_found_in_either_order(tmp_path, figures, high_first):
    gains = ideal_gains()
    if high_first:
        gains[5] += 0.25
        gains[10] -= 0.15
    else:
        gains[5] -= 0.15
        gains[10] += 0.25
    printed = figures(sinefit.main, write_sweep(tmp_path / "s.dat", gains))
    assert printed["step_err_db"] == pytest.approx(0.25, abs=2e-3)


def test_low_step_counts_as_error(tmp_path, figures):
    gains = ideal_gains()
    for value in range(7, 16):
        gains[value] -= 0.3
    printed = figures(sinefit.main, write_sweep(tmp_path / "s.dat", gains))
    assert printed["sweep_step_c6_db"] == pytest.approx(2.7, abs=2e-3)
    assert printed["step_err_db"] == pytest.approx(0.3, abs=2e-3)


def test_code_fifteen_against_fourteen(tmp_path, figures):
    gains = ideal_gains()
    gains[15] = 42.2
    printed = figures(sinefit.main, write_sweep(tmp_path / "s.dat", gains))
    assert printed["repeat_db"] == pytest.approx(0.2, abs=2e-3)


def test_missing_code_fails(tmp_path, capsys):
    path = write_sweep(tmp_path / "s.dat", ideal_gains()[:12])
    assert sinefit.main([str(path)]) == 1
    assert "never held" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["record_garbled.dat", "record_ragged.dat", "record_empty.dat", "absent.dat"])
def test_bad_records_fail(capsys, name):
    assert sinefit.main([str(CASES / name)]) == 1
    assert capsys.readouterr().out.startswith("error:")
