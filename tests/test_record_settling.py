import math

import pytest

import record_settling
from model_system import RecordError

STEP_US = 0.05


def decay(final_mv=1.0, start_mv=50.0, tau_us=2.0, end_us=100.0):
    """Samples of an error start_mv exp(-t / tau_us) about final_mv, from just before the step."""
    samples = [(-0.1, final_mv * 1e-3, "0")]
    for index in range(int(end_us / STEP_US) + 1):
        time_us = index * STEP_US
        samples.append((time_us, (final_mv + start_mv * math.exp(-time_us / tau_us)) * 1e-3, "1"))
    return samples


def write_waveform(path, cases):
    lines = []
    for case, samples in enumerate(cases):
        lines += [f"{case} {time_us * 1e3:.1f} {vout:.9e} {fast}" for time_us, vout, fast in samples]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_settling():
    final, peak, settled = record_settling.settling(decay(), 10e-3)
    assert final == pytest.approx(1e-3, abs=1e-9)
    assert peak == pytest.approx(50e-3, rel=1e-9)
    # 50 exp(-t / 2) falls through 10 at t = 2 ln 5 = 3.219 us, between the samples at 3.20 and 3.25
    assert settled == pytest.approx(3.25)


def test_inside_the_band_from_the_step():
    final, peak, settled = record_settling.settling(decay(start_mv=8.0), 10e-3)
    assert peak == pytest.approx(8e-3, rel=1e-9)
    assert settled == 0.0


def test_no_final_value_fails():
    samples = [(time_us, time_us * 1e-3, "0") for time_us in (0.05 * index for index in range(2001))]
    with pytest.raises(RecordError):
        record_settling.settling(samples, 10e-3)


def test_waveform_read_back(tmp_path):
    path = write_waveform(tmp_path / "waveform.txt", [decay(), decay(start_mv=-20.0)])
    waveforms = record_settling.read_waveform(path, 2)
    assert record_settling.settling(waveforms[1], 10e-3)[2] == pytest.approx(1.4)


def test_garbled_waveform_fails(tmp_path):
    path = write_waveform(tmp_path / "waveform.txt", [decay()])
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(" ", " 1e-3x ", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        record_settling.read_waveform(path, 1)


def test_missing_case_fails(tmp_path):
    path = write_waveform(tmp_path / "waveform.txt", [decay()])
    with pytest.raises(RecordError):
        record_settling.read_waveform(path, 2)
