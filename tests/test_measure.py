import numpy as np
import pytest

from rumba.measure import (MeasureError, falling_edge, fit_pole_pair, passband_gain, rising_edge, settling_time,
                           thd_db, worst)


def lowpass(freq, f0, q, gain, fp=None):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    response = gain / (s**2 / w0**2 + s / (q * w0) + 1)
    if fp is not None:
        response = response / (1 + s / (2 * np.pi * fp))
    return response


FREQ = np.logspace(3, 8, 401)


# Pole pair

@pytest.mark.parametrize("f0, q", [(3.70e6, 1.0), (2.0e6, 0.87), (4.4e6, 1.12)])
def test_fit_finds_the_pair_behind_an_output_pole(f0, q):
    response = lowpass(FREQ, f0, q, -10e3, fp=80e6)
    found_f0, found_q, found_fp, dc = fit_pole_pair(FREQ, response, 0.1 * f0, 3 * f0)
    assert found_f0 == pytest.approx(f0, rel=1e-4)
    assert found_q == pytest.approx(q, rel=1e-4)
    assert found_fp == pytest.approx(80e6, rel=1e-3)
    assert dc == pytest.approx(-10e3, rel=1e-4)


def test_fit_does_not_fold_a_close_output_pole_into_q():
    # A second-order fit over the same window reads the 20 MHz output pole as a higher Q
    response = lowpass(FREQ, 4e6, 1.0, -10e3, fp=20e6)
    window = (FREQ >= 0.4e6) & (FREQ <= 12e6)
    s, h = 2j * np.pi * FREQ[window], response[window]
    columns = np.column_stack([np.ones_like(s), -h * s, -h * s**2])
    (_, a1, a2), *_ = np.linalg.lstsq(np.vstack([columns.real, columns.imag]), np.concatenate([h.real, h.imag]), rcond=None)
    assert abs(np.sqrt(a2) / a1 - 1.0) > 0.03
    found_f0, found_q, found_fp, _ = fit_pole_pair(FREQ, response, 0.4e6, 12e6)
    assert found_q == pytest.approx(1.0, rel=1e-4)
    assert found_f0 == pytest.approx(4e6, rel=1e-4)
    assert found_fp == pytest.approx(20e6, rel=1e-3)


def test_fit_sees_a_factor_of_two():
    response = lowpass(FREQ, 2e6, 1.0, -10e3, fp=80e6)
    found_f0, *_ = fit_pole_pair(FREQ, response, 0.2e6, 6e6)
    assert found_f0 == pytest.approx(2e6, rel=1e-3)
    assert abs(found_f0 - 4e6) > 1e6


def test_fit_keeps_the_sign_of_the_gain():
    inverting = fit_pole_pair(FREQ, lowpass(FREQ, 4e6, 1.0, -10e3, fp=80e6), 0.4e6, 12e6)
    plain = fit_pole_pair(FREQ, lowpass(FREQ, 4e6, 1.0, 10e3, fp=80e6), 0.4e6, 12e6)
    assert inverting[3] == pytest.approx(-10e3, rel=1e-4)
    assert plain[3] == pytest.approx(10e3, rel=1e-4)
    assert inverting[0] == pytest.approx(plain[0], rel=1e-6)


def test_fit_refuses_an_overdamped_response():
    with pytest.raises(MeasureError, match="complex pole pair"):
        fit_pole_pair(FREQ, lowpass(FREQ, 4e6, 0.3, -10e3, fp=80e6), 0.4e6, 12e6)


@pytest.mark.parametrize("freq, response, message", [
    ([], [], "no data"),
    (FREQ[:5], lowpass(FREQ[:5], 4e6, 1, 1), "points in the fit window"),
    (FREQ[::-1], lowpass(FREQ[::-1], 4e6, 1, 1), "rising"),
    (FREQ, np.where(FREQ > 1e6, np.nan, 1.0), "nan"),
    (FREQ, lowpass(FREQ, 4e6, 1, 1)[:-1], "unequal length"),
])
def test_fit_rejects_bad_input(freq, response, message):
    with pytest.raises(MeasureError, match=message):
        fit_pole_pair(freq, response)


def test_passband_gain_is_signed_and_needs_a_low_point():
    response = lowpass(FREQ, 4e6, 1.0, -10e3, fp=80e6)
    assert passband_gain(FREQ, response, 4e6) == pytest.approx(-10e3, rel=1e-3)
    assert passband_gain(FREQ, -response, 4e6) == pytest.approx(10e3, rel=1e-3)
    with pytest.raises(MeasureError, match="passband"):
        passband_gain(FREQ[FREQ > 1e6], response[FREQ > 1e6], 4e6)


# THD

def tone(time, frequency, second=0.0, third=0.0, offset=0.0):
    phase = 2 * np.pi * frequency * time
    return offset + 0.25 * (np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase + 1.1))


def test_thd_of_known_harmonics():
    time = np.linspace(0, 12e-6, 24001)
    expected = 10 * np.log10(0.01**2 + 0.005**2)
    assert thd_db(time, tone(time, 500e3, 0.01, 0.005, -0.25), 500e3, 4) == pytest.approx(expected, abs=0.05)
    doubled = 10 * np.log10(0.02**2 + 0.01**2)
    assert thd_db(time, tone(time, 500e3, 0.02, 0.01), 500e3, 4) == pytest.approx(doubled, abs=0.05)


def test_thd_on_an_uneven_time_grid():
    time = np.sort(np.concatenate([np.linspace(0, 12e-6, 9001), np.random.default_rng(7).uniform(0, 12e-6, 3000)]))
    time = np.unique(time)
    expected = 10 * np.log10(0.003**2)
    assert thd_db(time, tone(time, 500e3, third=0.003), 500e3, 4) == pytest.approx(expected, abs=0.2)


def test_thd_at_the_wrong_frequency_is_not_the_same():
    time = np.linspace(0, 12e-6, 24001)
    signal = tone(time, 500e3, 0.01)
    assert abs(thd_db(time, signal, 1e6, 4) - thd_db(time, signal, 500e3, 4)) > 10


@pytest.mark.parametrize("periods, message", [(10, "shorter"), (2.5, "whole number"), (0, "whole number")])
def test_thd_rejects_bad_windows(periods, message):
    time = np.linspace(0, 12e-6, 2001)
    with pytest.raises(MeasureError, match=message):
        thd_db(time, tone(time, 500e3), 500e3, periods)


def test_thd_rejects_a_flat_signal():
    time = np.linspace(0, 12e-6, 2001)
    with pytest.raises(MeasureError, match="fundamental"):
        thd_db(time, np.zeros_like(time), 500e3, 4)


# Settling

def step(time, start, final, tau, ring=0.0):
    after = np.clip(time - start, 0, None)
    return final * (1 - np.exp(-after / tau) * np.cos(2 * np.pi * ring * after))


def test_settling_of_a_first_order_step():
    time = np.linspace(0, 10e-6, 100001)
    expected = 100e-9 * np.log(100)
    assert settling_time(time, step(time, 1e-6, -0.5, 100e-9), 1e-6) == pytest.approx(expected, rel=1e-3)
    assert settling_time(time, step(time, 1e-6, +0.5, 100e-9), 1e-6) == pytest.approx(expected, rel=1e-3)
    assert settling_time(time, step(time, 1e-6, -0.5, 100e-9), 1e-6, band=0.02) == pytest.approx(
        100e-9 * np.log(50), rel=1e-3)


def test_settling_takes_the_last_exit_of_a_ringing_step():
    time = np.linspace(0, 10e-6, 200001)
    signal = step(time, 0.5e-6, 0.01, 400e-9, ring=4e6)
    found = settling_time(time, signal, 0.5e-6)
    inside = np.abs(signal - signal[-1]) <= 0.01 * abs(signal[-1])
    first_entry = time[np.argmax(inside & (time > 0.5e-6))] - 0.5e-6
    assert found > first_entry + 0.1e-6
    assert found < 400e-9 * np.log(100) + 1e-9


@pytest.mark.parametrize("start, signal, message", [
    (20e-6, None, "outside"),
    (1e-6, np.zeros(1001), "zero"),
    (1e-6, np.full(1001, np.nan), "nan"),
])
def test_settling_rejects_bad_input(start, signal, message):
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError, match=message):
        settling_time(time, step(time, 1e-6, 1, 1e-7) if signal is None else signal, start)


# Edges and worst cases

def test_edges_are_not_swapped():
    time = np.linspace(0, 5e-6, 5001)
    pulse = np.where((time > 1e-6) & (time < 3e-6), 1.2, 0.0)
    assert rising_edge(time, pulse, 0.6) == pytest.approx(1e-6, abs=2e-9)
    assert falling_edge(time, pulse, 0.6) == pytest.approx(3e-6, abs=2e-9)
    assert rising_edge(time, pulse, 0.6, after=0.5e-6) == pytest.approx(1e-6, abs=2e-9)
    with pytest.raises(MeasureError, match="no rising edge"):
        rising_edge(time, pulse, 0.6, after=3.5e-6)


def test_worst_in_both_orders():
    assert worst([0.8e-6, 1.3e-6]) == worst([1.3e-6, 0.8e-6]) == 1.3e-6
    assert worst([0.2, -0.1], largest=False) == worst([-0.1, 0.2], largest=False) == -0.1
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")])
