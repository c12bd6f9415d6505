import numpy as np
import pytest
from postrun import run_module

from coilpa import codestep

PERIOD = codestep.PERIOD
STEP = PERIOD / 200


def envelope(time, before, after_up, after_down):
    """Amplitude that is constant within each whole period counted from the steps."""
    level = np.full_like(time, before)
    for start, levels, final in ((codestep.STEP_UP, after_up, after_up[-1]),
                                 (codestep.STEP_DOWN, after_down, after_down[-1])):
        index = np.floor((time - start) / PERIOD + 1e-9).astype(int)
        later = index >= 0
        level[later] = [levels[k] if k < len(levels) else final for k in index[later]]
    return level


def write_run(folder, widths=None, charges=None, up=(1.5, 1.9, 1.98, 2.0), down=(0.5, 0.05, 0.01, 0.0),
              end_periods=45, partial=None):
    time = np.arange(0, end_periods * PERIOD + STEP / 2, STEP)
    output = envelope(time, 1.0, up, down) * np.sin(2 * np.pi * time / PERIOD + 0.3)
    columns = {"time": time, "v(rf_p)": 0.9 + output / 2, "v(rf_n)": 0.9 - output / 2,
               "vdd_cell": np.full_like(time, 1.8)}
    widths = widths or {}
    charges = charges or {}
    partial = partial or {}
    for cell in codestep.CELLS:
        plate = np.zeros_like(time)
        gate = np.full_like(time, 1.8)
        for k in range(17, 32):
            width = widths.get(cell, {}).get(k, 0.45)
            start = k * PERIOD
            pulse = (time >= start) & (time < start + width * PERIOD)
            depth = partial.get(cell, {}).get(k)
            if depth is None:
                plate[pulse] = 1.8
                gate[pulse] = 0.0
            else:
                gate[pulse] = depth * 1.8
        current = np.zeros_like(time)
        if cell in charges:
            start = codestep.STEP_DOWN + 0.5 * PERIOD
            peak = 2 * charges[cell] * 1e-15 / 40e-12
            current = np.clip(peak * (1 - np.abs(time - start - 20e-12) / 20e-12), 0, None)
        columns[f"gp_{cell}"] = gate
        columns[f"plate_{cell}"] = plate
        columns[f"ip_{cell}"] = current
        columns[f"in_{cell}"] = current
    names = list(columns)
    np.savetxt(folder / "codestep.txt", np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments="")
    (folder / "run.log").write_text("Transient timepoints = 9000\nTotal analysis time (seconds) = 300.5\n")


def run_post(folder):
    return run_module("coilpa.codestep", folder)


def test_known_step(tmp_path):
    write_run(tmp_path, charges={"n31": 2.0})
    code, figures, message = run_post(tmp_path)
    assert code == 0, message
    assert figures["settle_up_periods"] == 2
    assert figures["settle_down_periods"] == 2
    assert figures["shortest_pulse_t"] == pytest.approx(0.45, abs=0.006)
    assert figures["plate_pulse_t"] == pytest.approx(0.45, abs=0.006)
    assert figures["crowbar_fc"] == pytest.approx(2.0, rel=0.03)
    assert figures["steps"] == 9000 and figures["cpu_s"] == pytest.approx(300.5)


@pytest.mark.parametrize("first, second", [("p16", "n31"), ("n31", "p16")])
def test_shortest_pulse_and_largest_charge_in_either_cell(tmp_path, first, second):
    write_run(tmp_path, widths={first: {20: 0.30}, second: {25: 0.38}}, charges={first: 1.0, second: 4.0})
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["shortest_pulse_t"] == pytest.approx(0.30, abs=0.006)
    assert figures["crowbar_fc"] == pytest.approx(4.0, rel=0.03)


def test_slow_settling_counts_periods(tmp_path):
    write_run(tmp_path, up=(1.0, 1.2, 1.5, 1.9, 1.95, 1.99, 2.0), down=(1.0, 0.5, 0.2, 0.1, 0.03, 0.025, 0.0))
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["settle_up_periods"] == 5
    assert figures["settle_down_periods"] == 6


def test_settle_levels():
    inside = lambda level, goal: abs(20 * np.log10(level / goal)) <= 0.1
    assert codestep.settle_periods(np.array([1.0, 2.0, 1.0, 2.0]), 2.0, inside) == 3
    assert codestep.settle_periods(np.array([2.0, 2.0]), 2.0, inside) == 0
    with pytest.raises(codestep.BadInput):
        codestep.settle_periods(np.array([2.0, 1.0]), 2.0, inside)


def test_short_run_fails(tmp_path):
    write_run(tmp_path, end_periods=38)
    code, figures, message = run_post(tmp_path)
    assert code != 0 and figures == {}
    assert "before 8 periods" in message


def test_missing_or_garbled_input_fails(tmp_path):
    code, figures, message = run_post(tmp_path)
    assert code != 0 and figures == {} and "no such file" in message
    write_run(tmp_path)
    text = (tmp_path / "codestep.txt").read_text().splitlines()
    text[50] = text[50].replace(" ", " x ", 1)
    (tmp_path / "codestep.txt").write_text("\n".join(text))
    code, figures, _ = run_post(tmp_path)
    assert code != 0 and figures == {}


def test_no_pulse_fails(tmp_path):
    write_run(tmp_path, widths={cell: {k: 0.0 for k in range(17, 32)} for cell in codestep.CELLS})
    code, figures, message = run_post(tmp_path)
    assert code != 0 and "no gate or plate pulse" in message


def test_partial_gate_pulse_counts_as_zero(tmp_path):
    write_run(tmp_path, partial={"p31": {17: 0.3}})
    code, figures, message = run_post(tmp_path)
    assert code == 0, message
    assert figures["shortest_pulse_t"] == 0.0
    assert figures["plate_pulse_t"] == pytest.approx(0.45, abs=0.006)
