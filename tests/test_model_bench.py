import math

import pytest

import model_bench

A0 = 480.0
POLES = (80e3, 40e6, 130e6)


def response(frequencies, a0=A0, poles=POLES, column=1):
    """Rows as the model bench reads core_ac: frequency, then real and imaginary parts."""
    p1, zero, p2 = poles
    rows = []
    for frequency in frequencies:
        s = 1j * frequency
        value = a0 * (1 + s / zero) / ((1 + s / p1) * (1 + s / p2))
        rows.append([frequency] + [0.0] * (column - 1) + [value.real, value.imag])
    return rows


def sweep():
    return [1e5 * 10 ** (index / 40) for index in range(161)]


def test_known_core_fit():
    p1, zero, p2, rms = model_bench.fit_core(response(sweep()), 1, A0)
    assert p1 == pytest.approx(POLES[0], rel=1e-4)
    assert zero == pytest.approx(POLES[1], rel=1e-4)
    assert p2 == pytest.approx(POLES[2], rel=1e-4)
    assert rms < 1e-6


def test_known_crossover():
    # with the zero and p2 far away, |A| = 1 / f where A0 p1 / f = 1 / f, so at 0.3 A0 p1
    rows = response(sweep(), poles=(POLES[0], 1e12, 1e12))
    crossover, margin = model_bench.loop_crossover(rows, 1, 0.3)
    assert crossover == pytest.approx(0.3 * A0 * POLES[0], rel=2e-3)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_response_with_a_null_fails():
    rows = response(sweep())
    rows[100][1:] = [0.0, 0.0]
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_core(rows, 1, A0)


def test_response_outside_the_form_fails():
    # a response whose phase turns the wrong way cannot be one zero and two poles
    rows = [[row[0], row[1], -row[2]] for row in response(sweep())]
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_core(rows, 1, A0)


def test_too_few_points_fail():
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_core(response([1e6, 1e7, 1e8]), 1, A0)
