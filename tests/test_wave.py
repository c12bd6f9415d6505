import numpy as np
import pytest

from coilpa.wave import crossings


def test_crossings_of_a_sine_in_both_directions():
    time = np.linspace(0, 2, 2001)
    values = np.sin(2 * np.pi * time)
    assert crossings(time, values, 0.5, rising=True) == pytest.approx([1 / 12, 1 + 1 / 12], abs=1e-5)
    assert crossings(time, values, 0.5, rising=False) == pytest.approx([5 / 12, 1 + 5 / 12], abs=1e-5)


def test_sample_on_the_level_gives_its_own_time():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.5, 1.0, 0.0])
    assert crossings(time, values, 0.5, rising=True) == pytest.approx([1.0])
    assert crossings(time, values, 0.5, rising=False) == pytest.approx([2.5])


def test_touching_the_level_is_no_crossing():
    time = np.arange(5.0)
    values = np.array([0.0, 0.5, 0.0, 0.5, 0.0])
    assert len(crossings(time, values, 0.5, rising=True)) == 0
    assert len(crossings(time, values, 0.5, rising=False)) == 0


def test_level_that_moves_with_the_supply():
    time = np.arange(4.0)
    values = np.array([0.0, 0.6, 0.6, 0.6])
    level = np.array([0.5, 0.5, 0.7, 0.5])
    assert crossings(time, values, level, rising=True) == pytest.approx([5 / 6, 2.5])
    assert crossings(time, values, level, rising=False) == pytest.approx([1.5])
