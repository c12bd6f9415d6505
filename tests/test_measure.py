import math
from pathlib import Path

import numpy as np
import pytest

from coilpa import measure
from coilpa.wave import BadInput, read_table

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 2.44e9


def uneven_time(periods, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4e-12, 1.0e-12, int(periods * PERIOD / 0.7e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < periods * PERIOD - 0.1e-12]
    return np.append(time, periods * PERIOD)


def tone(time, amplitude, harmonic=1, phase=0.0):
    return amplitude * np.cos(2 * np.pi * harmonic * time / PERIOD + phase)


def test_harmonics_of_known_tones():
    time = uneven_time(10)
    signal = 0.2 + tone(time, 0.7, 1, 0.3) + tone(time, 0.05, 3, -1.1)
    amplitudes = measure.harmonics(time, signal, PERIOD, 8, count=5)
    assert abs(amplitudes[0]) == pytest.approx(0.2, abs=1e-4)
    assert abs(amplitudes[1]) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(amplitudes[1]) == pytest.approx(0.3, abs=1e-2)
    assert abs(amplitudes[3]) == pytest.approx(0.05, rel=1e-2)
    assert abs(amplitudes[2]) < 1e-4


def test_power_and_level():
    assert measure.power_dbm(1.0, 100.0) == pytest.approx(10 * math.log10(5.0), abs=1e-9)
    assert measure.power_dbm(2.0, 100.0) - measure.power_dbm(1.0, 100.0) == pytest.approx(6.0206, abs=1e-3)
    assert measure.dbc(0.05, 0.7) == pytest.approx(-22.923, abs=1e-3)
    assert measure.dbc(0.7, 0.05) == pytest.approx(22.923, abs=1e-3)
    with pytest.raises(BadInput):
        measure.power_dbm(0.0, 100.0)
    with pytest.raises(BadInput):
        measure.power_dbm(1.0, 0.0)
    with pytest.raises(BadInput):
        measure.dbc(0.0, 1.0)


def test_supply_power_sign_and_size():
    time = uneven_time(8)
    current = -0.05 + 0.03 * np.sin(2 * np.pi * time / PERIOD)
    power = measure.supply_power(time, current, 1.8, 0.0, 8 * PERIOD)
    assert power == pytest.approx(0.09, rel=1e-4)
    assert measure.supply_power(time, -current, 1.8, 0.0, 8 * PERIOD) == pytest.approx(-0.09, rel=1e-4)


def test_mean_of_a_ramp_on_uneven_steps():
    time = uneven_time(4)
    assert measure.mean(time, time, time[3], time[-5]) == pytest.approx((time[3] + time[-5]) / 2, rel=1e-9)
    with pytest.raises(BadInput):
        measure.mean(time, time, -1e-12, time[-1])


def test_efficiency():
    assert measure.efficiency(0.02, 0.08) == pytest.approx(25.0)
    assert measure.efficiency(0.04, 0.08) == pytest.approx(50.0)
    with pytest.raises(BadInput):
        measure.efficiency(0.02, 0.0)
    with pytest.raises(BadInput):
        measure.efficiency(0.02, -0.08)


def test_too_few_periods_fails():
    time = uneven_time(5)
    with pytest.raises(BadInput):
        measure.harmonics(time, tone(time, 1.0), PERIOD, 8)
    with pytest.raises(BadInput):
        measure.steady_state(time, tone(time, 1.0), -0.05 + 0 * time, PERIOD)


def test_steady_state_passes_a_settled_run():
    time = uneven_time(30)
    current = -0.05 + 0.02 * np.sin(2 * np.pi * time / PERIOD)
    moved_current, moved_output = measure.steady_state(time, tone(time, 0.9), current, PERIOD)
    assert moved_current < 1e-3
    assert moved_output < 5e-3


def test_steady_state_rejects_a_drifting_current():
    time = uneven_time(30)
    current = -0.05 * (1 + np.exp(-time / (8 * PERIOD)))
    with pytest.raises(measure.NotSteady, match="supply current"):
        measure.steady_state(time, tone(time, 0.9), current, PERIOD)


def test_steady_state_rejects_a_growing_or_falling_output():
    time = uneven_time(30)
    current = -0.05 + 0 * time
    for sign in (1, -1):
        envelope = 1 + sign * 0.004 * time / PERIOD
        with pytest.raises(measure.NotSteady, match="output"):
            measure.steady_state(time, tone(time, 0.9) * envelope, current, PERIOD)


def test_steady_state_limits_are_inclusive_of_small_moves():
    time = uneven_time(30)
    current = -0.05 * (1 + 0.004 * np.clip(time / PERIOD - 22, 0, 8) / 8)
    moved_current, _ = measure.steady_state(time, tone(time, 0.9), current, PERIOD)
    assert 0 < moved_current < 0.01


def test_parabola_peak_on_uneven_points_in_any_order():
    x = np.array([8.0, 12.0, 17.0, 22.0, 26.0, 33.0, 41.0, 49.0])
    y = 30.0 - 0.02 * (x - 24.5) ** 2
    assert measure.parabola_peak(x, y) == pytest.approx(24.5, abs=1e-9)
    assert measure.parabola_peak(x[::-1], y[::-1]) == pytest.approx(24.5, abs=1e-9)
    shuffled = np.array([3, 7, 0, 5, 1, 6, 2, 4])
    assert measure.parabola_peak(x[shuffled], y[shuffled]) == pytest.approx(24.5, abs=1e-9)


def test_parabola_peak_picks_the_highest_of_two_bumps_both_ways():
    x = np.arange(8.0)
    y = np.array([1.0, 3.0, 2.0, 1.0, 2.0, 4.0, 3.5, 1.0])
    assert 4.0 < measure.parabola_peak(x, y) < 6.0
    assert 1.0 < measure.parabola_peak(x, y[::-1]) < 3.0


def test_parabola_peak_at_the_end_fails():
    x = np.linspace(8, 49, 8)
    with pytest.raises(BadInput, match="end of the range"):
        measure.parabola_peak(x, -(x - 60.0) ** 2)
    with pytest.raises(BadInput, match="end of the range"):
        measure.parabola_peak(x, -(x - 2.0) ** 2)


def test_peak_or_end_gives_the_end_of_a_steady_rise_or_fall():
    x = np.array([8.0, 13.0, 18.0, 23.0, 28.0, 34.0, 41.0, 49.0])
    assert measure.peak_or_end(x, 0.5 * x) == (49.0, True)
    assert measure.peak_or_end(x[::-1], 0.5 * x[::-1]) == (49.0, True)
    assert measure.peak_or_end(x, -0.5 * x) == (8.0, True)
    assert measure.peak_or_end(x[::-1], -0.5 * x[::-1]) == (8.0, True)


def test_peak_or_end_takes_the_parabola_inside_the_range():
    x = np.array([8.0, 13.0, 18.0, 23.0, 28.0, 34.0, 41.0, 49.0])
    peak, at_end = measure.peak_or_end(x, 30.0 - 0.02 * (x - 24.5) ** 2)
    assert peak == pytest.approx(24.5, abs=1e-9)
    assert not at_end
    with pytest.raises(BadInput):
        measure.peak_or_end(x[:2], x[:2])
    with pytest.raises(BadInput):
        measure.peak_or_end(x, np.append(x[:-1], np.nan))


def test_parabola_peak_garbled_input_fails():
    with pytest.raises(BadInput):
        measure.parabola_peak([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(BadInput):
        measure.parabola_peak([1.0, 2.0, 3.0], [1.0, float("nan"), 1.0])
    with pytest.raises(BadInput):
        measure.parabola_peak([1.0, 2.0, 2.0, 3.0], [1.0, 2.0, 2.5, 1.0])
    with pytest.raises(BadInput):
        measure.parabola_peak([1.0, 2.0, 3.0], [1.0, 2.0])


@pytest.mark.parametrize("name", ["wave_empty.txt", "wave_header_only.txt", "wave_nan.txt", "wave_wrong_column.txt",
                                  "wave_short_row.txt", "wave_text.txt", "wave_time_back.txt", "no_such_file.txt"])
def test_garbled_tables_fail(name):
    with pytest.raises(BadInput):
        read_table(CASES / name, ["v(rf_p)", "v(rf_n)", "i(vsup)"])
