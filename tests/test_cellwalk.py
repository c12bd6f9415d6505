import numpy as np
import pytest

from coilpa import cellwalk
from coilpa.wave import BadInput

PERIOD = cellwalk.PERIOD
VDD = 1.8
STEP = 1e-12
LOG = "Total analysis time (seconds) = 412.5\n"


def trapezoid(time, start, width, edge=20e-12):
    """Unit pulse whose half-height crossings are start and start + width."""
    rise = np.clip((time - start) / edge + 0.5, 0, 1)
    fall = np.clip((time - start - width) / edge + 0.5, 0, 1)
    return rise - fall


def cell_wave(time, periods, width, short=None, partial=None, skip=None, runt=None, overlap=None, silent=False):
    """Gate and plate pulses of width T in every period; short = (period, width), partial = (period, lowest gate
    level over vdd), skip = a period with no pulse, runt = (period, plate height) on a whole gate pulse,
    overlap = {period: charge in fC} of both switches conducting 1 mA together."""
    gate = np.full_like(time, VDD)
    plate = np.zeros_like(time)
    i_pmos = np.zeros_like(time)
    i_nmos = np.zeros_like(time)
    for number in range(periods):
        if silent or number == skip:
            continue
        start = number * PERIOD + 50e-12
        length = short[1] if short and number == short[0] else width
        depth = partial[1] if partial and number == partial[0] else 0.0
        gate -= (1 - depth) * VDD * trapezoid(time, start, length * PERIOD)
        if runt and number == runt[0]:
            plate += runt[1] * VDD * trapezoid(time, start, 60e-12)
        elif depth == 0.0:
            plate += VDD * trapezoid(time, start, length * PERIOD)
        if overlap and number in overlap:
            both = (time >= start) & (time < start + overlap[number] * 1e-12)
            i_pmos[both] = 1e-3
            i_nmos[both] = 1e-3
    return gate, plate, i_pmos, i_nmos


def waveform(periods=40, width=0.5, cells=None):
    """Every walked cell pulsing as cell_wave, with the keywords of cells[K] for cell K."""
    cells = cells or {}
    time = np.arange(0, periods * PERIOD, STEP)
    ph = VDD * trapezoid(np.mod(time, PERIOD), 0.0, 0.5 * PERIOD)
    wave = {"time": time, "ph": ph, "vdd_cell": np.full_like(time, VDD)}
    for cell in cellwalk.CELLS:
        gate, plate, i_pmos, i_nmos = cell_wave(time, periods, width, **cells.get(cell, {}))
        wave.update({f"gp_{cell}": gate, f"plate_{cell}": plate, f"i_pmos_{cell}": i_pmos, f"i_nmos_{cell}": i_nmos})
    return wave


def write(folder, wave, columns=None, log=LOG):
    columns = columns or ["time"] + cellwalk.COLUMNS
    lines = [" ".join(columns)]
    for row in zip(*(wave[name] for name in columns)):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    (folder / "walk.txt").write_text("\n".join(lines) + "\n")
    if log is not None:
        (folder / "run.log").write_text(log)


def figures(folder):
    values = {}
    for line in cellwalk.figures(folder):
        if line.startswith("worst cells: "):
            for item in line.removeprefix("worst cells: ").split(", "):
                name, cell = item.split(" ")
                values[f"{name}_cell"] = int(cell)
            continue
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_columns_follow_the_cells():
    assert cellwalk.CELLS == [0, 8, 16, 24]
    assert cellwalk.COLUMNS[:6] == ["ph", "vdd_cell", "gp_0", "plate_0", "i_pmos_0", "i_nmos_0"]
    assert cellwalk.COLUMNS[-4:] == ["gp_24", "plate_24", "i_pmos_24", "i_nmos_24"]


def test_even_pulses(tmp_path):
    write(tmp_path, waveform(width=0.47))
    values = figures(tmp_path)
    assert values["shortest_pulse_t"] == pytest.approx(0.47, abs=1e-3)
    assert values["plate_pulse_t"] == pytest.approx(0.47, abs=1e-3)
    assert values["crowbar_fc"] == pytest.approx(0.0, abs=1e-6)
    assert values["pulses"] == 4 * 30
    assert values["cpu_s"] == pytest.approx(412.5)


@pytest.mark.parametrize("cell", [0, 16])
@pytest.mark.parametrize("period", [10, 30])
def test_one_short_pulse(tmp_path, period, cell):
    write(tmp_path, waveform(cells={cell: {"short": (period, 0.2)}}))
    values = figures(tmp_path)
    assert values["shortest_pulse_t"] == pytest.approx(0.2, abs=1e-3)
    assert values["shortest_pulse_cell"] == cell


@pytest.mark.parametrize("widths, worst", [({0: 0.2, 24: 0.3}, 0), ({0: 0.3, 24: 0.2}, 24)])
def test_shortest_pulse_across_cells_in_either_order(tmp_path, widths, worst):
    write(tmp_path, waveform(cells={cell: {"short": (20, width)} for cell, width in widths.items()}))
    values = figures(tmp_path)
    assert values["shortest_pulse_t"] == pytest.approx(0.2, abs=1e-3)
    assert values["shortest_pulse_cell"] == worst


def test_partial_gate_pulse_counts_as_zero(tmp_path):
    write(tmp_path, waveform(cells={8: {"partial": (20, 0.25)}}))
    values = figures(tmp_path)
    assert values["shortest_pulse_t"] == 0.0
    assert values["shortest_pulse_cell"] == 8


def test_gate_pulse_that_just_reaches_ten_percent_is_whole(tmp_path):
    write(tmp_path, waveform(cells={8: {"partial": (20, 0.05), "short": (20, 0.3)}}))
    values = figures(tmp_path)
    assert values["shortest_pulse_t"] == pytest.approx(0.3, abs=5e-3)


def test_skipped_pulse_is_not_counted(tmp_path):
    write(tmp_path, waveform(width=0.47, cells={8: {"skip": 20}}))
    values = figures(tmp_path)
    assert values["shortest_pulse_t"] == pytest.approx(0.47, abs=1e-3)
    assert values["pulses"] == 4 * 30 - 1


def test_plate_runt_is_printed_not_judged(tmp_path):
    write(tmp_path, waveform(cells={8: {"runt": (20, 0.35)}}))
    values = figures(tmp_path)
    assert values["plate_pulse_t"] == 0.0
    assert values["plate_pulse_cell"] == 8
    assert values["shortest_pulse_t"] == pytest.approx(0.5, abs=1e-3)


def test_small_plate_ripple_is_no_runt(tmp_path):
    write(tmp_path, waveform(cells={8: {"runt": (20, 0.1)}}))
    assert figures(tmp_path)["plate_pulse_t"] == pytest.approx(0.5, abs=1e-3)


def test_pulses_before_settling_are_left_out(tmp_path):
    write(tmp_path, waveform(cells={cell: {"short": (2, 0.2)} for cell in cellwalk.CELLS}))
    assert figures(tmp_path)["shortest_pulse_t"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("overlap", [{12: 3.0, 30: 7.0}, {12: 7.0, 30: 3.0}])
def test_worst_crowbar_in_either_order(tmp_path, overlap):
    write(tmp_path, waveform(cells={16: {"overlap": overlap}}))
    values = figures(tmp_path)
    assert values["crowbar_fc"] == pytest.approx(7.0, rel=0.02)
    assert values["crowbar_cell"] == 16


@pytest.mark.parametrize("charges, worst", [({0: 7.0, 24: 3.0}, 0), ({0: 3.0, 24: 7.0}, 24)])
def test_crowbar_across_cells_in_either_order(tmp_path, charges, worst):
    write(tmp_path, waveform(cells={cell: {"overlap": {15: charge}} for cell, charge in charges.items()}))
    values = figures(tmp_path)
    assert values["crowbar_fc"] == pytest.approx(7.0, rel=0.02)
    assert values["crowbar_cell"] == worst


def test_too_short_run(tmp_path):
    write(tmp_path, waveform(periods=30))
    with pytest.raises(BadInput, match="too short"):
        cellwalk.figures(tmp_path)


@pytest.mark.parametrize("cell", [0, 24])
def test_cell_that_never_switches(tmp_path, cell):
    write(tmp_path, waveform(cells={cell: {"silent": True}}))
    with pytest.raises(BadInput, match=f"cell {cell}: 0 gate pulses"):
        cellwalk.figures(tmp_path)


def test_cell_with_too_few_pulses(tmp_path):
    wave = waveform()
    settled = wave["time"] >= (cellwalk.SETTLE_PERIODS + cellwalk.MIN_PULSES - 1) * PERIOD
    wave["gp_8"][settled] = VDD
    write(tmp_path, wave)
    with pytest.raises(BadInput, match=f"cell 8: {cellwalk.MIN_PULSES - 1} gate pulses"):
        cellwalk.figures(tmp_path)


def test_missing_column_of_one_cell(tmp_path):
    columns = ["time"] + [name for name in cellwalk.COLUMNS if name != "i_nmos_16"]
    write(tmp_path, waveform(), columns=columns)
    with pytest.raises(BadInput, match="i_nmos_16"):
        cellwalk.figures(tmp_path)


def test_missing_run_log(tmp_path):
    write(tmp_path, waveform(), log=None)
    with pytest.raises(BadInput, match="run.log"):
        cellwalk.figures(tmp_path)


def test_main_fails_without_figures(tmp_path, capsys):
    assert cellwalk.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err
