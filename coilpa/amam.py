import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from coilpa import agree, linearity, measure, model, spicerun
from coilpa.wave import BadInput, command_environment, read_table

CELLS = 32
SLOT = 500e-12
EDGE = 50e-12
FIRST_STEP = 300e-12
SETTLE = 50e-12
CHARGE_SCALE = 1e-12

SPICEINIT = spicerun.SPICEINIT.replace("numdgt=10", "numdgt=12")

CHARGE_COLUMNS = ["v(charge_p)", "v(charge_n)"]


def step_times():
    return [FIRST_STEP + cell * SLOT for cell in range(CELLS)]


def read_times():
    """Times at which the top-node charge is read: before the first step, then at the end of each slot."""
    return [FIRST_STEP - SETTLE] + [time + SLOT - SETTLE for time in step_times()]


def step_deck(header, netlist, vdd):
    stop = FIRST_STEP + CELLS * SLOT
    pins = " ".join(f"pre{cell}" for cell in range(CELLS))
    lines = ["coilpa amam: charge of each unit cell's plate step into its side's top node",
             f".include {header}", f".include {netlist}", "",
             f"vsup vdd 0 {vdd:g}", ""]

    lines.append("* top nodes held at 0 V, with each source's current integrated on 1 pF")
    for side in ("p", "n"):
        lines += [f"vtop_{side} top_{side} 0 0",
                  f"fcharge_{side} 0 charge_{side} vtop_{side} 1",
                  f"ccharge_{side} charge_{side} 0 {CHARGE_SCALE:g}",
                  f"rcharge_{side} charge_{side} 0 1e15"]
    lines.append("")

    # each step's last corner only sets a breakpoint, so that the backward-Euler step after it damps the
    # trapezoidal ringing, which otherwise leaves about 0.01 fF of noise on the charge read just after
    lines.append("* cell k of both sides turns its plate high in slot k, driven through 1 kohm")
    for cell, time in enumerate(step_times()):
        quiet = time + SLOT - 2 * SETTLE
        lines += [f"vstep{cell} drive{cell} 0 pwl(0 0 {time:.6g} 0 {time + EDGE:.6g} {vdd:g} {quiet:.6g} {vdd:g})",
                  f"rstep{cell} drive{cell} pre{cell} 1k"]
    lines.append("")

    lines += [f"xpos {pins} {pins} top_p vdd 0 array_side",
              f"xneg {pins} {pins} top_n vdd 0 array_side", "",
              ".control",
              "option klu",
              "option pivrel=0.1",
              "option bypass=1",
              "save v(charge_p) v(charge_n)",
              f"tran 100p {stop:.6g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata charge.txt v(charge_p) v(charge_n)",
              "rusage tranpoints",
              "rusage time",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def cell_capacitances(time, charge, reads, swing):
    """Capacitance of each cell (F) from the rise of the integrated top-node charge across its slot."""
    if not swing > 0:
        raise BadInput(f"plate swing of {swing:g} V")
    if reads[0] < time[0] or reads[-1] > time[-1]:
        raise BadInput(f"charge read at {reads[0]:g} to {reads[-1]:g} s, outside the run ({time[0]:g} to {time[-1]:g} s)")
    values = list(np.diff(np.interp(reads, time, charge)) / swing)
    for cell, value in enumerate(values):
        if not value > 0:
            raise BadInput(f"cell {cell} pushed no charge into the top node ({value:g} F)")
    return values


def read_capacitances(path, swing):
    """Capacitances of the positive and negative side's cells from the charge table of the step deck."""
    table = read_table(path, CHARGE_COLUMNS)
    reads = read_times()
    return [cell_capacitances(table["time"], CHARGE_SCALE * table[name], reads, swing) for name in CHARGE_COLUMNS]


def spread(values):
    """Standard deviation (with n - 1) over mean."""
    if len(values) < 2:
        raise BadInput("fewer than two capacitances")
    mean = float(np.mean(values))
    if not mean > 0:
        raise BadInput(f"mean capacitance of {mean:g} F")
    return float(np.std(values, ddof=1)) / mean


def table_rows(results):
    """Rows of amam.csv from the model's results, with the endpoint line through codes 0 and 32."""
    amplitudes = linearity.amplitudes_by_code((row["code"], row["amplitude"]) for row in results)
    _, line = linearity.endpoint_line(amplitudes)
    by_code = {row["code"]: row for row in results}
    return [{"code": code, "amplitude_v": amplitudes[code], "pout_dbm": by_code[code]["pout_dbm"],
             "supply_ma": 1e3 * by_code[code]["supply_current"], "endpoint_v": line[code]}
            for code in range(linearity.CODES)]


def parameters(corner, caps_p, caps_n):
    """The corner's model parameters with each cell's own capacitance in place of the mean unit."""
    if len(caps_p) != CELLS or len(caps_n) != CELLS:
        raise BadInput(f"{len(caps_p)} and {len(caps_n)} capacitances, expected {CELLS} a side")
    values = {name: value for name, value in corner.items() if not name.startswith("cunit_")}
    values.update({f"cunit_p{cell}": value for cell, value in enumerate(caps_p)})
    values.update({f"cunit_n{cell}": value for cell, value in enumerate(caps_n)})
    return values


def main():
    try:
        folder, header, netlist, vdd = command_environment()
    except (KeyError, ValueError) as error:
        print(f"amam: environment incomplete: {error}", file=sys.stderr)
        return 2
    pool = ThreadPoolExecutor(1)
    try:
        step_job = pool.submit(spicerun.ngspice, folder / "caps", step_deck(header, netlist, vdd), SPICEINIT)

        # every other parameter from the block runs that agree makes at this corner
        corner, _ = agree.block_parameters(folder / "blocks", header, netlist, vdd)

        _, steps, _ = step_job.result()
        caps_p, caps_n = read_capacitances(folder / "caps" / "charge.txt", vdd)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)

        params = folder / "amam_params.txt"
        model.write_params(params, parameters(corner, caps_p, caps_n))
        results = model.evaluate(folder / "model", params, range(linearity.CODES), vdd)
        rows = table_rows(results)
        linearity.write_csv(folder / "amam.csv", rows)
        figures = linearity.figures([row["amplitude_v"] for row in rows])
        sigma = spread(caps_p + caps_n)
    except (BadInput, measure.NotSteady) as error:
        # the other runs would go on for minutes after one failed
        spicerun.stop_runs()
        print(f"amam: {error}", file=sys.stderr)
        return 1
    finally:
        pool.shutdown()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cap_mean_ff = {1e15 * float(np.mean(caps_p + caps_n)):.6g}")
    print(f"cap_sigma_pct = {100 * sigma:.6g}")
    print(f"steps = {steps}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
