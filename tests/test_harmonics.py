import math
import pathlib

import numpy
import pytest

import harmonics

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREQUENCY = 2.5e6


def write_record(path, amplitudes, periods=12, step=1e-9, offset=0.0, phase=0.3):
    times = numpy.arange(0, periods / FREQUENCY + step / 2, step)
    values = offset + sum(amplitude * numpy.sin(2 * math.pi * FREQUENCY * order * times + phase * order)
                          for order, amplitude in enumerate(amplitudes, 1))
    path.write_text("".join(f"{t:.12e} {v:.12e}\n" for t, v in zip(times, values)))
    return path



def test_known_third_harmonic(tmp_path, figures):
    path = write_record(tmp_path / "tone.dat", [0.3, 0.0, 0.3 * 10 ** (-50 / 20)], offset=0.01)
    printed = figures(harmonics.main, path)
    assert printed["vout_vppd"] == pytest.approx(0.6, rel=1e-4)
    assert printed["hd3_dbc"] == pytest.approx(-50.0, abs=0.05)


def test_second_and_third_kept_apart(tmp_path, figures):
    path = write_record(tmp_path / "tone.dat", [0.2, 0.2 * 10 ** (-40 / 20), 0.2 * 10 ** (-60 / 20)])
    printed = figures(harmonics.main, path)
    assert printed["hd2_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert printed["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)


def test_sign_of_signal_does_not_change_levels(tmp_path, figures):
    upright = figures(harmonics.main, write_record(tmp_path / "a.dat", [0.3, 0, 0.003]))
    inverted = figures(harmonics.main, write_record(tmp_path / "b.dat", [-0.3, 0, -0.003]))
    assert upright["hd3_dbc"] == pytest.approx(inverted["hd3_dbc"], abs=1e-6)
    assert upright["vout_vppd"] == pytest.approx(inverted["vout_vppd"], rel=1e-9)


def test_only_the_last_periods_count(tmp_path, figures):
    times = numpy.arange(0, 12 / FREQUENCY, 1e-9)
    values = 0.3 * numpy.sin(2 * math.pi * FREQUENCY * times)
    values[times < 3 / FREQUENCY] *= 3.0
    path = tmp_path / "settling.dat"
    path.write_text("".join(f"{t:.12e} {v:.12e}\n" for t, v in zip(times, values)))
    assert figures(harmonics.main, path)["vout_vppd"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("name", ["record_garbled.dat", "record_ragged.dat", "record_empty.dat", "absent.dat"])
def test_bad_records_fail(capsys, name):
    assert harmonics.main([str(CASES / name)]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_short_record_fails(tmp_path, capsys):
    path = write_record(tmp_path / "short.dat", [0.3], periods=4)
    assert harmonics.main([str(path)]) == 1
    assert "shorter" in capsys.readouterr().out


def test_uneven_sampling_fails(tmp_path, capsys):
    times = numpy.sort(numpy.random.default_rng(7).uniform(0, 12 / FREQUENCY, 6000))
    path = tmp_path / "uneven.dat"
    path.write_text("".join(f"{t:.12e} {math.sin(t):.6e}\n" for t in times))
    assert harmonics.main([str(path)]) == 1
    assert "uniformly" in capsys.readouterr().out
