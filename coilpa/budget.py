"""Power budget of the SCPA from its Thevenin half-circuit.

The closed forms are equations (1) to (10) of "Design optimization guidelines
for a class of RF switched-capacitor power amplifiers", Section 3. The
harmonic response is solved on the same half-circuit, driven by a bottom-plate
pulse as long as the PMOS switch's on-time (the line width d T where a corner
gives no on-time). Odd harmonics are differential and reach the load as
RL/2. Even harmonics are common to both sides, so the load midpoint is open
for them and they only circulate through the switches, the array, L1 and the
series branch with Cm.

With a trap, the series branch is L2 at 8/9 of its equation (3) value in
parallel with C3, which tunes it to 3 f0. Switches given by their measured
drop against current are taken at their large-signal resistance, the one a
half sine of the peak current they carry sees.

Usage: python3 -m coilpa.budget INPUT.toml
"""

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coilpa import measure
from coilpa.wave import BadInput

# Charge shared between active and idle cells converges as 1/count, so the
# sum runs far past the harmonics that reach the load.
HARMONICS = 4000

# peak currents come from a shorter sum over a trapezoid of the gate edge
PEAK_HARMONICS = 64
SAMPLES = 512

# Cm and C3 are drawn as this many equal MIM squares, as in circuits/output_network.spice
CM_UNITS = 4
C3_UNITS = 1

# kit MIM density (F/um^2) and edge added to each side (um) at each cap corner
MIM_CORNERS = {
    "nom": (2.0e-15, 0.15),
    "high": (2.23e-15, 0.245),
    "low": (1.78e-15, 0.055),
}

# the rx points of the rxsweep bench
RX_POINTS = [8.0, 13.0, 18.0, 23.0, 28.0, 34.0, 41.0, 49.0]

# design space of the search
SEARCH_CELLS = [16, 24, 32, 48]
SEARCH_UNIT = [40e-15, 48e-15, 56e-15, 64e-15, 72e-15, 80e-15, 100e-15]
SEARCH_SCALE = [0.5, 0.75, 1.0, 1.25, 1.5, 2.0]
CHOICE_SCALE = [0.5, 0.625, 0.75, 0.875, 1.0, 1.125, 1.25, 1.375, 1.5]
CHOICE_EDGE = [50e-12, 55e-12, 60e-12, 65e-12, 70e-12, 80e-12, 90e-12, 100e-12, 116e-12]

# revision 3 search: N stays at 32, switch scale is against the [drive] widths
STAGE_UNIT = [40e-15, 48e-15, 51.2e-15, 56e-15, 64e-15, 72e-15, 80e-15, 90e-15, 100e-15]
STAGE_SCALE = [0.5, 0.625, 0.75, 0.875, 1.0, 1.125, 1.25, 1.5]
STAGE_RX = [28.0, 32.0, 36.0, 40.0, 44.0]

# top-bench figures a reference may give, with their units
REFERENCE_FIGURES = {
    "pout_dbm": "dBm",
    "hd3_dbc": "dBc",
    "efficiency_pct": "%",
    "supply_mw": "mW",
    "step_db": "dB",
}

# rows judged together, and the limit of the rx_peak row
SUPPLY_LIMIT = 90e-3
EFFICIENCY_LIMIT = 0.20
PEAK_LIMIT = 0.30


class BudgetError(ValueError):
    """An input that can't be budgeted."""


class Saturated(BudgetError):
    """A switch asked for more current than its measured table reaches."""


# equations (1) to (10)

def L1(N, C, omega):
    """Shunt coil that tunes the whole array, equation (1)."""
    return 1.0 / (N * C * omega**2)


def R1(L1, omega, Q1):
    return omega * L1 / Q1


def A(N, C, g, L1, R1):
    """Real part of the Thevenin impedance, equation (4)."""
    return (R1 * C + g * L1) / (C * (1 + N * g * R1))


def B(N, g, L1, R1, omega):
    """Imaginary part of the Thevenin impedance, equation (4)."""
    return omega * L1 * (1 - N * g * R1) / (1 + N * g * R1)


def gamma_th(n, N, g, L1, R1, omega):
    """Thevenin voltage over the source, equation (4)."""
    return n * g * (R1 + 1j * omega * L1) / (1 + N * g * R1)


def Cm(rx, RL, omega):
    """Match capacitor for the termination rx, equation (3)."""
    return math.sqrt(2 * RL / rx - 4) / (omega * RL)


def L2(rx, RL, Cm):
    """Series coil for the termination rx, equation (3)."""
    return rx * RL * Cm / 2


def R2(rx, RL, Q2):
    """Series loss of L2, equation (7)."""
    return math.sqrt(rx * (RL / 2 - rx)) / Q2


def pout_square(rx, R2, A, B, gamma, vdd):
    """Differential fundamental power of a 50% square-wave drive, equation (6)."""
    return rx / ((rx + R2 + A) ** 2 + B**2) * 4 / math.pi**2 * abs(gamma) ** 2 * vdd**2


def rx_opt(RL, Q2, A, B):
    """Termination of the highest output power, equation (10)."""
    return math.sqrt((RL / (4 * Q2) + A) ** 2 + B**2)


def mim_at_corner(capacitance, cap, units=1):
    """Kit MIM capacitance at a cap corner for squares drawn at tt for capacitance."""
    density, edge = MIM_CORNERS["nom"]
    side = math.sqrt(capacitance / units / density) - edge
    density, edge = MIM_CORNERS[cap]
    return units * density * (side + edge) ** 2


# trap

def trap(L2_match, omega, Q2):
    """L2 at 8/9 of the match value, its series loss, and C3 that tunes it to 3 f0."""
    coil = 8 * L2_match / 9
    return coil, omega * coil / Q2, 1 / (9 * omega**2 * coil)


def branch_impedance(omega, L2, R2, C3=None):
    """Series branch: L2 with its loss, in parallel with C3 where there is a trap."""
    coil = R2 + 1j * omega * L2
    if C3 is None:
        return coil
    cap = 1 / (1j * omega * C3)
    return coil * cap / (coil + cap)


# switches

@dataclass
class Switch:
    """Drop (V) against current (A) of a switch held on, both rising from zero."""

    drop: np.ndarray
    current: np.ndarray

    def small_signal(self, scale=1.0):
        return float(self.drop[1] / self.current[1]) / scale

    def large_signal(self, peak, scale=1.0):
        """Fundamental drop over current for a half sine of this peak, at scale times the measured width."""
        if peak <= 0:
            return self.small_signal(scale)
        current = peak / scale
        if current > self.current[-1]:
            raise Saturated(f"a peak of {1e3 * peak:.2f} mA is beyond the {1e3 * scale * self.current[-1]:.2f} mA "
                            "that the switch carries in its table")
        theta = (np.arange(SAMPLES) + 0.5) * math.pi / SAMPLES
        sine = current * np.sin(theta)
        drop = np.interp(sine, self.current, self.drop)
        return float(np.sum(drop * sine) / np.sum(sine * sine)) / scale


# half-circuit

@dataclass
class Network:
    """One side of the amplifier at the carrier omega, as built at one corner (C3 is None without a trap)."""

    N: int
    omega: float
    C: float
    r_on: float
    L1: float
    R1: float
    L2: float
    R2: float
    Cm: float
    RL: float
    C3: float = None

    def thevenin(self, n):
        """Thevenin impedance and gain (over the source) at the carrier, for n active cells."""
        branch = (self.r_on + 1 / (1j * self.omega * self.C)) / self.N
        shunt = self.R1 + 1j * self.omega * self.L1
        impedance = branch * shunt / (branch + shunt)
        gain = n / self.N * shunt / (branch + shunt)
        return impedance, gain

    def series_quality(self):
        """Reactance over resistance of the series branch at the carrier."""
        impedance = branch_impedance(self.omega, self.L2, self.R2, self.C3)
        return impedance.imag / impedance.real


def pulse_harmonics(vdd, d, count):
    """Peak phasors of harmonics 1 to count of a 0 to vdd pulse high over [0, d T)."""
    k = np.arange(1, count + 1)
    return k, 2 * vdd / (k * math.pi) * np.sin(k * math.pi * d) * np.exp(-1j * k * math.pi * d)


def _currents(network, n, source, k):
    omega = k * network.omega
    odd = k % 2 == 1

    # element impedances
    branch = network.r_on + 1 / (1j * omega * network.C)
    shunt = network.R1 + 1j * omega * network.L1
    end = np.where(odd, 1 / (1j * omega * network.Cm + 2 / network.RL), 1 / (1j * omega * network.Cm))
    series = branch_impedance(omega, network.L2, network.R2, network.C3)
    if network.C3 is None:
        coil_share = np.ones_like(omega, dtype=complex)
    else:
        cap = 1 / (1j * omega * network.C3)
        coil_share = cap / (cap + network.R2 + 1j * omega * network.L2)
    series = series + end

    # top node
    top = n * source / branch / (network.N / branch + 1 / shunt + 1 / series)
    return {
        "odd": odd,
        "active": (source - top) / branch,
        "idle": top / branch,
        "shunt": top / shunt,
        "coil": top / series * coil_share,
        "rf": top / series * end,
    }


def solve(network, n, vdd, d, count=HARMONICS):
    """Per-harmonic powers of one side (W), for n of N cells active.

    Returns a dict of arrays over k = 1..count: source, r_on, R1, R2, load.
    """
    if not 0 <= n <= network.N:
        raise BudgetError(f"{n} active cells of {network.N}")
    k, source = pulse_harmonics(vdd, d, count)
    current = _currents(network, n, source, k)

    # powers
    return {
        "k": k,
        "source": n * 0.5 * np.real(source * np.conj(current["active"])),
        "r_on": 0.5 * network.r_on * (n * np.abs(current["active"]) ** 2 + (network.N - n) * np.abs(current["idle"]) ** 2),
        "R1": 0.5 * network.R1 * np.abs(current["shunt"]) ** 2,
        "R2": 0.5 * network.R2 * np.abs(current["coil"]) ** 2,
        "load": np.where(current["odd"], 0.5 * np.abs(current["rf"]) ** 2 / (network.RL / 2), 0.0),
    }


# sample times over a period and the phase of each harmonic there, summed
# elementwise to keep numpy on one thread
_TIMES = (np.arange(SAMPLES) + 0.5) / SAMPLES
_PHASES = np.exp(2j * math.pi * np.outer(np.arange(1, PEAK_HARMONICS + 1), _TIMES))


def peak_currents(network, n, vdd, d, edge=0.0):
    """Peak current of an active cell's PMOS (plate high) and NMOS (plate low), in A.

    The pulse is given edges of edge seconds (a trapezoid) because the square
    wave's steps would put a charge-sharing spike on the current that the
    gate edges never let through.
    """
    k, source = pulse_harmonics(vdd, d, PEAK_HARMONICS)
    x = k * edge * network.omega / (2 * math.pi)
    source = source * np.sinc(x)
    active = _currents(network, n, source, k)["active"]
    wave = np.real(np.sum(active[:, None] * _PHASES, axis=0))
    high = _TIMES < d
    return float(np.max(wave[high])), float(np.max(-wave[~high]))


# input

DESIGN_KEYS = {"N": int, "f": float, "RL": float, "Q1": float, "Q2": float, "rx": float, "cunit_design": float}
DESIGN_OPTIONAL = {"trap": bool, "l1_scale": float}
DRIVE_KEYS = {
    "pmos_width": float,
    "nmos_width": float,
    "reference_width": float,
    "edge": float,
    "reference_edge": float,
    "edge_exponent": float,
    "edge_loss_db": float,
    "slow_edge_ratio": float,
    "slow_edge_limit": float,
}
CORNER_KEYS = {
    "vdd": float,
    "cunit": float,
    "cap": str,
    "d": float,
    "driver_energy": float,
    "lo_current": float,
    "switch_cap": float,
}
CORNER_OPTIONAL = {
    "idle_energy": float,
    "r_on_n": float,
    "r_on_p": float,
    "switch_drop": list,
    "pmos_current": list,
    "nmos_current": list,
    "on_time": float,
}
STAGE_KEYS = {
    "driver_width": float,
    "gate_cap": float,
    "gating_factor": float,
    "nmos_fingers": int,
    "failing_bin": list,
    "rx_max": float,
}


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BudgetError(f"{where}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise BudgetError(f"{where}: not a finite number ({value})")
    return value


def _value(table, key, kind, where):
    if key not in table:
        raise BudgetError(f"{where}: missing key {key}")
    value = table[key]
    if kind is str:
        if not isinstance(value, str):
            raise BudgetError(f"{where}.{key}: expected a string, got {value!r}")
        return value
    if kind is bool:
        if not isinstance(value, bool):
            raise BudgetError(f"{where}.{key}: expected true or false, got {value!r}")
        return value
    if kind is list:
        if not isinstance(value, list):
            raise BudgetError(f"{where}.{key}: expected a list of numbers, got {value!r}")
        return np.array([float(_number(item, f"{where}.{key}")) for item in value])
    _number(value, f"{where}.{key}")
    if kind is int:
        if value != int(value):
            raise BudgetError(f"{where}.{key}: expected a whole number, got {value}")
        return int(value)
    return float(value)


def _table(data, keys, optional, where):
    if not isinstance(data, dict):
        raise BudgetError(f"{where}: expected a table")
    unknown = sorted(set(data) - set(keys) - set(optional))
    if unknown:
        raise BudgetError(f"{where}: unknown key {', '.join(unknown)}")
    values = {key: _value(data, key, kind, where) for key, kind in keys.items()}
    values.update({key: _value(data, key, kind, where) for key, kind in optional.items() if key in data})
    return values


def _positive(values, keys, where):
    for key in keys:
        if values[key] <= 0:
            raise BudgetError(f"{where}.{key}: must be positive, got {values[key]}")


def _not_negative(values, keys, where):
    for key in keys:
        if values[key] < 0:
            raise BudgetError(f"{where}.{key}: must not be negative, got {values[key]}")


def _switches(values, where):
    """Either fixed r_on_n and r_on_p, or the measured drop table of both switches."""
    fixed = [key for key in ("r_on_n", "r_on_p") if key in values]
    table = [key for key in ("switch_drop", "pmos_current", "nmos_current") if key in values]
    if fixed and table:
        raise BudgetError(f"{where}: give either r_on_n and r_on_p or the switch table, not both")
    if len(fixed) == 2:
        _positive(values, fixed, where)
        return
    if fixed:
        missing = sorted({"r_on_n", "r_on_p"} - set(fixed))
        raise BudgetError(f"{where}: missing key {', '.join(missing)}")
    if len(table) != 3:
        missing = sorted({"switch_drop", "pmos_current", "nmos_current"} - set(table))
        raise BudgetError(f"{where}: missing key {', '.join(missing)} (or r_on_n and r_on_p)")
    drop = values["switch_drop"]
    if len(drop) < 3:
        raise BudgetError(f"{where}.switch_drop: at least three points are needed")
    for key in table:
        column = values[key]
        if len(column) != len(drop):
            raise BudgetError(f"{where}.{key}: {len(column)} values against {len(drop)} of switch_drop")
        if column[0] != 0 or np.any(np.diff(column) <= 0):
            raise BudgetError(f"{where}.{key}: must start at 0 and rise")
    values["pmos"] = Switch(drop, values["pmos_current"])
    values["nmos"] = Switch(drop, values["nmos_current"])


def _stage(data, drive, design):
    """The power stage's gating and constraint terms, or None without a [stage] table."""
    if "stage" not in data:
        return None
    if drive is None:
        raise BudgetError("[stage] needs a [drive] table")
    stage = _table(data["stage"], STAGE_KEYS, {}, "stage")
    _positive(stage, ["driver_width", "gate_cap", "gating_factor", "nmos_fingers", "rx_max"], "stage")
    edges = [float(edge) for edge in stage["failing_bin"]]
    if len(edges) != 2 or not 0 < edges[0] < edges[1]:
        raise BudgetError(f"stage.failing_bin: expected two rising widths in um, got {edges}")
    stage["failing_bin"] = tuple(edges)
    if not stage["rx_max"] < design["RL"] / 2:
        raise BudgetError(f"stage.rx_max: {stage['rx_max']} ohm is not below RL/2")
    return stage


def _reference(data):
    """Top-bench figures of a named run at the design point, or None where none is given."""
    if "reference" not in data:
        return None
    table = data["reference"]
    if not isinstance(table, dict):
        raise BudgetError("reference: expected a table")
    run = table.get("run")
    if run is None:
        raise BudgetError("reference: missing key run (the folder of the top-bench run)")
    if not isinstance(run, str) or not run.strip():
        raise BudgetError(f"reference.run: expected the name of a run, got {run!r}")
    figures = {}
    for name, values in table.items():
        if name == "run":
            continue
        where = f"reference.{name}"
        if not isinstance(values, dict):
            raise BudgetError(f"{where}: expected a table of top-bench figures")
        figures[name] = _table(values, {}, dict.fromkeys(REFERENCE_FIGURES, float), where)
        if not figures[name]:
            raise BudgetError(f"{where}: no figure given")
        for key, value in figures[name].items():
            if value == 0:
                raise BudgetError(f"{where}.{key}: 0 is not a measured figure, leave the key out instead")
    if not figures:
        raise BudgetError("reference: no [reference.CORNER] figures")
    return {"run": run.strip(), "corners": figures}


def read_input(path):
    """Design, drive and corners of a budget input file, checked.

    drive is None without a [drive] table and holds the [stage] table as "stage" (None without one). The
    design holds the top-bench reference as "reference" (None where none is given).
    """
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path}: not valid TOML ({error})") from None
    unknown = sorted(set(data) - {"design", "drive", "stage", "reference", "corner"})
    if unknown:
        raise BudgetError(f"{path}: unknown table {', '.join(unknown)}")
    if "design" not in data:
        raise BudgetError(f"{path}: missing table [design]")

    try:
        design = _table(data["design"], DESIGN_KEYS, DESIGN_OPTIONAL, "design")
        design.setdefault("trap", False)
        design.setdefault("l1_scale", 1.0)
        _positive(design, ["N", "f", "RL", "Q1", "Q2", "cunit_design", "l1_scale"], "design")
        if not 0 < design["rx"] < design["RL"] / 2:
            raise BudgetError(f"design.rx: {design['rx']} ohm is outside (0, RL/2) = (0, {design['RL'] / 2:g})")

        drive = None
        if "drive" in data:
            drive = _table(data["drive"], DRIVE_KEYS, {}, "drive")
            _positive(drive, ["pmos_width", "nmos_width", "reference_width", "edge", "reference_edge",
                              "slow_edge_ratio", "slow_edge_limit"], "drive")
            _not_negative(drive, ["edge_exponent", "edge_loss_db"], "drive")
        stage = _stage(data, drive, design)
        if drive is not None:
            drive["stage"] = stage
        design["reference"] = _reference(data)

        corners = data.get("corner")
        if not isinstance(corners, dict) or not corners:
            raise BudgetError("no [corner.NAME] table")
        checked = {}
        for name, table in corners.items():
            where = f"corner.{name}"
            values = _table(table, CORNER_KEYS, CORNER_OPTIONAL, where)
            values.setdefault("idle_energy", 0.0)
            _switches(values, where)
            _positive(values, ["vdd", "cunit"], where)
            _not_negative(values, ["driver_energy", "idle_energy", "lo_current", "switch_cap"], where)
            if not 0 < values["d"] < 1:
                raise BudgetError(f"{where}.d: pulse width {values['d']} is outside (0, 1) of a period")
            if stage is not None and "on_time" not in values:
                raise BudgetError(f"{where}: missing key on_time (the PMOS-gate on-time, needed with [stage])")
            if "on_time" in values and not 0 < values["on_time"] < 1:
                raise BudgetError(f"{where}.on_time: {values['on_time']} is outside (0, 1) of a period")
            if values["cap"] not in MIM_CORNERS:
                raise BudgetError(f"{where}.cap: expected one of {', '.join(MIM_CORNERS)}, got {values['cap']!r}")
            checked[name] = values
        reference = design["reference"]
        if reference is not None:
            unknown = sorted(set(reference["corners"]) - set(checked))
            if unknown:
                raise BudgetError(f"reference: no corner {', '.join(unknown)} in the budget")
    except BudgetError as error:
        raise BudgetError(f"{path}: {error}") from None
    return design, drive, checked


# budget

@dataclass
class Design:
    """Coil and match values of the design rx, from the tt unit capacitor (C3 is None without a trap)."""

    omega: float
    L1: float
    R1: float
    Cm: float
    L2: float
    R2: float
    C3: float = None


def design_values(design):
    omega = 2 * math.pi * design["f"]
    coil = design.get("l1_scale", 1.0) * L1(design["N"], design["cunit_design"], omega)
    match = Cm(design["rx"], design["RL"], omega)
    series = L2(design["rx"], design["RL"], match)
    values = Design(
        omega=omega,
        L1=coil,
        R1=R1(coil, omega, design["Q1"]),
        Cm=match,
        L2=series,
        R2=R2(design["rx"], design["RL"], design["Q2"]),
    )
    if design.get("trap"):
        values.L2, values.R2, values.C3 = trap(series, omega, design["Q2"])
    return values


def corner_network(design, corner, r_on=None):
    """Half-circuit at a corner: L1, L2 and their R stay, C, Cm and C3 move."""
    values = design_values(design)
    if r_on is None:
        r_on = (corner["r_on_n"] + corner["r_on_p"]) / 2
    return Network(
        N=design["N"],
        omega=values.omega,
        C=corner["cunit"],
        r_on=r_on,
        L1=values.L1,
        R1=values.R1,
        L2=values.L2,
        R2=values.R2,
        Cm=mim_at_corner(values.Cm, corner["cap"], CM_UNITS),
        RL=design["RL"],
        C3=None if values.C3 is None else mim_at_corner(values.C3, corner["cap"], C3_UNITS),
    )


@dataclass
class Sizing:
    """Switch width as a multiple of the measured switches, and the gate edge at tt (s)."""

    scale: float = 1.0
    edge: float = None


def pulse_width(corner):
    """Fraction of a period the plate is driven high: the PMOS-gate on-time where given, else the line width."""
    return corner.get("on_time", corner["d"])


def switch_state(design, corner, n, drive=None, sizing=Sizing()):
    """Network and switch resistances at their peak currents for n active cells a side.

    Fixed r_on_n and r_on_p are taken as they are. A measured table is solved
    to a fixed point, because the peak current depends on the resistance.
    """
    if "pmos" not in corner:
        r_on = (corner["r_on_n"] + corner["r_on_p"]) / 2
        state = {"r_on_p": corner["r_on_p"], "r_on_n": corner["r_on_n"], "peak_p": math.nan, "peak_n": math.nan,
                 "small_p": corner["r_on_p"], "small_n": corner["r_on_n"]}
        return corner_network(design, corner, r_on), state

    pmos, nmos, scale = corner["pmos"], corner["nmos"], sizing.scale
    edge = 0.0
    if drive is not None:
        edge = drive["edge"] if sizing.edge is None else sizing.edge
    small_p, small_n = pmos.small_signal(scale), nmos.small_signal(scale)
    r_on_p, r_on_n = small_p, small_n
    for _ in range(100):
        network = corner_network(design, corner, (r_on_p + r_on_n) / 2)
        peak_p, peak_n = peak_currents(network, n, corner["vdd"], pulse_width(corner), edge)
        next_p, next_n = pmos.large_signal(peak_p, scale), nmos.large_signal(peak_n, scale)
        if abs(next_p - r_on_p) < 1e-4 * r_on_p and abs(next_n - r_on_n) < 1e-4 * r_on_n:
            break
        r_on_p, r_on_n = (r_on_p + next_p) / 2, (r_on_n + next_n) / 2
    else:
        raise BudgetError("switch resistance did not settle in 100 steps")
    state = {"r_on_p": next_p, "r_on_n": next_n, "peak_p": peak_p, "peak_n": peak_n, "small_p": small_p, "small_n": small_n}
    return corner_network(design, corner, (next_p + next_n) / 2), state


def drive_terms(corner, drive, sizing):
    """Drive energy a cell and cycle (J) and the output lost to gate edges (dB).

    Drive energy scales with switch width and with the edge rate to the power
    edge_exponent. The output loss is taken as proportional to the edge time.
    """
    if drive is None:
        return corner["driver_energy"], 0.0
    width = sizing.scale * (drive["pmos_width"] + drive["nmos_width"])
    edge = drive["edge"] if sizing.edge is None else sizing.edge
    energy = corner["driver_energy"] * width / drive["reference_width"]
    energy *= (drive["reference_edge"] / edge) ** drive["edge_exponent"]
    return energy, drive["edge_loss_db"] * edge / drive["reference_edge"]


def gating_energy(corner, drive, sizing):
    """Gating and register energy a cell and cycle (J), a multiple of the final drivers' input charge.

    The final drivers scale with the switches, so this term scales with the stage.
    """
    stage = None if drive is None else drive.get("stage")
    if stage is None:
        return 0.0
    capacitance = stage["gate_cap"] * stage["driver_width"] * sizing.scale
    return stage["gating_factor"] * capacitance * corner["vdd"] ** 2


def code_budget(design, corner, n, count=HARMONICS, drive=None, sizing=Sizing()):
    """Supply power terms (W), output power, HD3, efficiency and switch state for n active cells a side."""
    network, state = switch_state(design, corner, n, drive, sizing)
    side = solve(network, n, corner["vdd"], pulse_width(corner), count)
    even = side["k"] % 2 == 0
    frequency = design["f"]
    vdd = corner["vdd"]
    energy, edge_loss_db = drive_terms(corner, drive, sizing)
    fundamental = 2 * side["load"][0]
    kept = 10 ** (-edge_loss_db / 10)

    budget = {
        "pout": kept * fundamental,
        "edges": (1 - kept) * fundamental,
        "harmonics": 2 * float(np.sum(side["load"][1:])),
        "r_on": 2 * float(np.sum(side["r_on"])),
        "R1": 2 * float(np.sum(side["R1"])),
        "R2": 2 * float(np.sum(side["R2"])),
        "even": 2 * float(np.sum(side["r_on"][even] + side["R1"][even] + side["R2"][even])),
        "array": 2 * float(np.sum(side["source"])),
        "drivers": 2 * n * energy * frequency,
        "gating": 2 * n * gating_energy(corner, drive, sizing) * frequency,
        "idle": 2 * (design["N"] - n) * corner["idle_energy"] * frequency,
        "lo": corner["lo_current"] * vdd,
        "parasitics": 2 * n * sizing.scale * corner["switch_cap"] * vdd**2 * frequency,
    }
    budget["total"] = sum(budget[key] for key in ["array", "drivers", "gating", "idle", "lo", "parasitics"])
    budget["efficiency"] = budget["pout"] / budget["total"] if budget["total"] > 0 else 0.0
    third = side["load"][2]
    budget["hd3"] = 10 * math.log10(third / side["load"][0]) if third > 0 and side["load"][0] > 0 else -math.inf
    budget.update(state)
    budget["network"] = network
    return budget


def dbm(power):
    return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf


# rx,opt and the efficiency peak

def with_design(design, **changes):
    return dict(design, **changes)


def at_unit(corner, design, unit):
    """A corner moved to another unit capacitor, keeping its measured ratio to the kit value."""
    ratio = corner["cunit"] / mim_at_corner(design["cunit_design"], corner["cap"])
    return dict(corner, cunit=ratio * mim_at_corner(unit, corner["cap"]))


def optimum(design, corner, drive=None, sizing=Sizing()):
    """A, B, the series branch's Q at f0 and rx,opt of equation (10), at full code."""
    network, _ = switch_state(design, corner, design["N"], drive, sizing)
    impedance, _ = network.thevenin(design["N"])
    quality = network.series_quality()
    return impedance.real, impedance.imag, quality, rx_opt(design["RL"], quality, impedance.real, impedance.imag)


def efficiency_over_rx(design, corner, points, drive=None, sizing=Sizing()):
    """Points and full-code efficiencies over rx, leaving out points where a switch runs past its table."""
    kept = []
    for rx in points:
        run = _safe_budget(with_design(design, rx=rx), corner, drive, sizing)
        if run is not None:
            kept.append((rx, run["efficiency"]))
    if len(kept) < 3:
        raise BudgetError("fewer than three rx points where the switches carry their peak current")
    return [rx for rx, _ in kept], [efficiency for _, efficiency in kept]


def peak_analysis(design, corner, drive=None, sizing=Sizing()):
    """Where total efficiency over rx peaks against rx,opt, and the fraction sqrt(p/(1+p)).

    p is the power that does not move with rx (drivers, gating, idle cells, LO path,
    plate parasitics) over the available power of both sides' Thevenin sources.
    """
    a, b, quality, best = optimum(design, corner, drive, sizing)
    full = code_budget(design, corner, design["N"], drive=drive, sizing=sizing)
    _, gain = full["network"].thevenin(design["N"])
    fundamental = abs(pulse_harmonics(corner["vdd"], pulse_width(corner), 1)[1][0])
    available = 2 * abs(gain * fundamental) ** 2 / (8 * a)
    fixed = full["drivers"] + full["gating"] + full["idle"] + full["lo"] + full["parasitics"]
    p = fixed / available

    fine, curve = efficiency_over_rx(design, corner, np.arange(4.0, design["RL"] / 2 - 0.5, 1.0), drive, sizing)
    peak, at_end = measure.peak_or_end(fine, curve)
    points, bench = efficiency_over_rx(design, corner, RX_POINTS, drive, sizing)
    bench_peak, bench_end = measure.peak_or_end(points, bench)
    return {
        "A": a, "B": b, "quality": quality, "rx_opt": best, "p": p, "fraction": math.sqrt(p / (1 + p)),
        "low": fine[0], "high": fine[-1], "peak": peak, "at_end": at_end, "best": max(curve),
        "bench_peak": bench_peak, "bench_end": bench_end, "bench_error": abs(bench_peak - best) / best,
    }


# search

def _safe_budget(design, corner, drive, sizing):
    try:
        return code_budget(design, corner, design["N"], drive=drive, sizing=sizing)
    except Saturated:
        return None


def search(design, drive, corners, typical="tt", slow="ss_hot"):
    """Best slow-corner efficiency over N, unit C, switch scale and rx with the typical supply row met.

    Returns the best point with the rx_peak row met and the best with or without it (None where there is none).
    """
    best = {True: None, False: None}
    for cells in SEARCH_CELLS:
        for unit in SEARCH_UNIT:
            base = with_design(design, N=cells, cunit_design=unit)
            typical_corner = at_unit(corners[typical], design, unit)
            slow_corner = at_unit(corners[slow], design, unit)
            for scale in SEARCH_SCALE:
                sizing = Sizing(scale=scale)
                try:
                    _, _, _, rx_best = optimum(base, typical_corner, drive, sizing)
                except Saturated:
                    continue
                typical_runs = [_safe_budget(with_design(base, rx=rx), typical_corner, drive, sizing) for rx in RX_POINTS]
                if any(run is None for run in typical_runs):
                    continue
                peak, at_end = measure.peak_or_end(RX_POINTS, [run["efficiency"] for run in typical_runs])
                met = abs(peak - rx_best) / rx_best <= PEAK_LIMIT
                for rx, run in zip(RX_POINTS, typical_runs):
                    if run["total"] > SUPPLY_LIMIT:
                        continue
                    slow_run = _safe_budget(with_design(base, rx=rx), slow_corner, drive, sizing)
                    if slow_run is None:
                        continue
                    point = {"N": cells, "C": unit, "scale": scale, "rx": rx, "efficiency": slow_run["efficiency"],
                             "supply": run["total"], "peak": peak, "at_end": at_end, "rx_opt": rx_best}
                    if best[met] is None or point["efficiency"] > best[met]["efficiency"]:
                        best[met] = point
    candidates = [point for point in best.values() if point is not None]
    return best[True], max(candidates, key=lambda point: point["efficiency"]) if candidates else None


def finger_width(drive, scale):
    """Width of each single-finger NMOS switch device at a switch scale (um)."""
    return scale * drive["nmos_width"] / drive["stage"]["nmos_fingers"]


def finger_legal(drive, scale):
    low, high = drive["stage"]["failing_bin"]
    width = finger_width(drive, scale)
    return bool(width < low or width > high)


def stage_search(design, drive, corners, typical="tt", slow="ss_hot", fast="ff_cold", cold="ss_cold"):
    """Every point of unit C, switch scale and rx at N = 32, with the rows and bounds that judge it.

    A point is legal when rx is at most rx_max and each NMOS finger lies outside the failing bin.
    Returns the points, the best legal point that meets both rows, and the best of those with rx_peak met,
    each by its smaller margin (None where there is none).
    """
    stage = drive["stage"]
    points = []
    for unit in STAGE_UNIT:
        base = with_design(design, N=32, cunit_design=unit)
        moved = {name: at_unit(corners[name], design, unit) for name in (typical, slow, fast, cold)}
        for scale in STAGE_SCALE:
            sizing = Sizing(scale=scale)
            common = {"C": unit, "scale": scale, "finger": finger_width(drive, scale),
                      "finger_legal": finger_legal(drive, scale)}
            if not common["finger_legal"]:
                points.append(dict(common, rx=None, reason="NMOS finger in the failing bin"))
                continue
            try:
                _, _, _, rx_best = optimum(base, moved[typical], drive, sizing)
            except Saturated:
                points.append(dict(common, rx=None, reason="a switch runs past its table"))
                continue
            sweep = [_safe_budget(with_design(base, rx=rx), moved[typical], drive, sizing) for rx in RX_POINTS]
            if any(run is None for run in sweep):
                points.append(dict(common, rx=None, reason="a switch runs past its table in the rx sweep"))
                continue
            peak, at_end = measure.peak_or_end(RX_POINTS, [run["efficiency"] for run in sweep])
            error = abs(peak - rx_best) / rx_best
            for rx in STAGE_RX:
                runs = {name: _safe_budget(with_design(base, rx=rx), moved[name], drive, sizing) for name in moved}
                past = [name for name, run in runs.items() if run is None]
                if past:
                    points.append(dict(common, rx=rx, reason=f"a switch runs past its table at {', '.join(past)}"))
                    continue
                point = dict(common, rx=rx, reason=None, rx_opt=rx_best, peak=peak, at_end=at_end, error=error,
                             supply=runs[typical]["total"], efficiency=runs[slow]["efficiency"],
                             hd3=runs[fast]["hd3"], ratio=runs[cold]["r_on_p"] / runs[cold]["r_on_n"])
                point["margin"] = worse_margin(point["supply"], point["efficiency"])
                point["legal"] = rx <= stage["rx_max"]
                points.append(point)

    def best(condition):
        chosen = [point for point in points if point["reason"] is None and point["legal"] and point["margin"] >= 0
                  and condition(point)]
        return max(chosen, key=lambda point: point["margin"]) if chosen else None

    return points, best(lambda point: True), best(lambda point: point["error"] <= PEAK_LIMIT)


def worse_margin(supply, efficiency):
    """Smaller of the two rows' relative margins, negative when either row fails."""
    return min(1 - supply / SUPPLY_LIMIT, efficiency / EFFICIENCY_LIMIT - 1)


def choose(design, drive, corners, typical="tt", slow="ss_hot"):
    """Switch scale and gate edge judged on typical supply power and slow-corner efficiency together.

    Only edges that stay within slow_edge_limit at the slowest corner are taken.
    Returns every point and the choice, the point with the larger of the two
    relative margins at its smallest, because the model is first-order and
    neither row may be spent on the other.
    """
    points = []
    edges = [edge for edge in CHOICE_EDGE if edge * drive["slow_edge_ratio"] <= drive["slow_edge_limit"] * (1 + 1e-9)]
    for scale in CHOICE_SCALE:
        for edge in edges:
            sizing = Sizing(scale=scale, edge=edge)
            typical_run = _safe_budget(design, corners[typical], drive, sizing)
            slow_run = _safe_budget(design, corners[slow], drive, sizing)
            if typical_run is None or slow_run is None:
                continue
            margin = worse_margin(typical_run["total"], slow_run["efficiency"])
            points.append({"scale": scale, "edge": edge, "supply": typical_run["total"],
                           "efficiency": slow_run["efficiency"], "margin": margin})
    if not points:
        raise BudgetError("no switch size in the search carries its peak current")
    return points, max(points, key=lambda point: point["margin"])


# report

ROWS = [
    ("output power, fundamental", "pout"),
    ("output power, harmonics", "harmonics"),
    ("lost to gate edges", "edges"),
    ("loss in r_on", "r_on"),
    ("loss in R1", "R1"),
    ("loss in R2", "R2"),
    ("  r_on, R1, R2 at even harmonics", "even"),
    ("array", "array"),
    ("switch drivers", "drivers"),
    ("gating and registers", "gating"),
    ("idle cells", "idle"),
    ("LO buffer, phase generator, lines", "lo"),
    ("switch-node parasitics", "parasitics"),
    ("total", "total"),
]


def _corner_lines(name, design, drive, corner):
    N = design["N"]
    half = N // 2
    full = code_budget(design, corner, N, drive=drive)
    part = code_budget(design, corner, half, drive=drive)
    network = full["network"]
    impedance, _ = network.thevenin(N)
    quality = network.series_quality()
    best = rx_opt(design["RL"], quality, impedance.real, impedance.imag)
    lines = [
        "",
        f"corner {name}: vdd = {corner['vdd']:g} V, C = {network.C * 1e15:.2f} fF, Cm = {network.Cm * 1e12:.4f} pF"
        + ("" if network.C3 is None else f", C3 = {network.C3 * 1e12:.4f} pF") + f", d = {corner['d']:g}"
        + ("" if "on_time" not in corner else f", PMOS-gate on-time = {corner['on_time']:g} T"),
    ]
    if "pmos" in corner:
        lines += [
            f"  PMOS r_on = {full['r_on_p']:.1f} ohm at {1e3 * full['peak_p']:.2f} mA peak (small-signal {full['small_p']:.1f} ohm)",
            f"  NMOS r_on = {full['r_on_n']:.1f} ohm at {1e3 * full['peak_n']:.2f} mA peak (small-signal {full['small_n']:.1f} ohm)",
        ]
    else:
        lines.append(f"  r_on = {network.r_on:.2f} ohm (given)")
    lines += [
        f"  A = {impedance.real:.2f} ohm",
        f"  B = {impedance.imag:.2f} ohm",
        f"  series branch Q at f0 = {quality:.2f}",
        f"  rx,opt = {best:.2f} ohm" + ("" if best < design["RL"] / 2 else ", outside (0, RL/2)"),
        f"  {'':32s}{'code ' + str(N):>12s}{'code ' + str(half):>12s}",
        f"  {'output power (dBm)':32s}{dbm(full['pout']):12.2f}{dbm(part['pout']):12.2f}",
        f"  {'HD3 (dBc)':32s}{full['hd3']:12.2f}{part['hd3']:12.2f}",
        f"  {'efficiency (%)':32s}{100 * full['efficiency']:12.2f}{100 * part['efficiency']:12.2f}",
        "  supply power (mW)",
    ]
    lines += [f"  {label:32s}{1e3 * full[key]:12.2f}{1e3 * part[key]:12.2f}" for label, key in ROWS]
    lines.append(f"  step from code {half} to code {N} = {dbm(full['pout']) - dbm(part['pout']):.2f} dB")
    return lines


def _trap_lines(design, values):
    omega = values.omega
    third = branch_impedance(3 * omega, values.L2, values.R2, values.C3)
    return [
        f"  C3 = {values.C3 * 1e12:.4f} pF",
        f"  series branch at 3 f0 = {abs(third):.0f} ohm ({3 * omega * values.L2 / values.R2:.0f} times 3 wc L2)",
    ]


def _analysis_lines(design, drive, corners, typical="tt", slow="ss_hot"):
    typical_run = code_budget(design, corners[typical], design["N"], drive=drive)
    slow_run = code_budget(design, corners[slow], design["N"], drive=drive)
    margin = worse_margin(typical_run["total"], slow_run["efficiency"])
    lines = [
        "",
        f"rows together: {typical} supply {1e3 * typical_run['total']:.1f} mW (at most {1e3 * SUPPLY_LIMIT:g}), "
        f"{slow} efficiency {100 * slow_run['efficiency']:.2f}% (at least {100 * EFFICIENCY_LIMIT:g}), "
        + ("both met" if margin >= 0 else "not both met") + f", smaller margin {100 * margin:.1f}%",
    ]
    analysis = peak_analysis(design, corners[typical], drive)
    span = f"{analysis['low']:g} to {analysis['high']:g} ohm"
    where = f"at the end of {span}" if analysis["at_end"] else f"inside {span}"
    bound = ", a bound" if analysis["bench_end"] else ""
    lines += [
        "",
        f"rx,opt and the efficiency peak at {typical}",
        f"  rx,opt = {analysis['rx_opt']:.1f} ohm (A = {analysis['A']:.1f}, B = {analysis['B']:.1f}, "
        f"Q2 at f0 = {analysis['quality']:.2f})",
        f"  efficiency peak at rx = {analysis['peak']:.1f} ohm, {where}, {100 * analysis['best']:.2f}%",
        f"  peak over rx,opt = {analysis['peak'] / analysis['rx_opt']:.2f}",
        f"  p = {analysis['p']:.3f}, sqrt(p/(1+p)) = {analysis['fraction']:.2f}",
        f"  rxsweep points give peak_error_pct = {100 * analysis['bench_error']:.1f}{bound}",
    ]
    lines += _reference_lines(design, typical, slow)
    if drive is None:
        return lines

    if drive.get("stage") is not None:
        lines += _stage_lines(design, drive, corners, typical, slow)
        return lines

    met, unbound = search(design, drive, corners, typical, slow)
    lines += ["", f"search over N, unit C, switch scale and rx, {typical} supply at most {1e3 * SUPPLY_LIMIT:g} mW"]
    for label, point in [("rx_peak met", met), ("rx_peak not required", unbound)]:
        if point is None:
            lines.append(f"  {label}: no design")
            continue
        lines.append(
            f"  {label}: {slow} efficiency {100 * point['efficiency']:.2f}% at N = {point['N']}, "
            f"C = {point['C'] * 1e15:g} fF, switches x{point['scale']:g}, rx = {point['rx']:g} ohm "
            f"({typical} {1e3 * point['supply']:.1f} mW, peak {point['peak']:.1f}"
            + (" at the end of the points" if point["at_end"] else "")
            + f" against rx,opt {point['rx_opt']:.1f} ohm)")

    points, choice = choose(design, drive, corners, typical, slow)
    width = drive["pmos_width"], drive["nmos_width"]
    lines += ["", f"switch width and gate edge, {typical} supply and {slow} efficiency together, "
              f"edges within {1e12 * drive['slow_edge_limit']:.0f} ps at the slowest corner",
              f"  {'scale':>6s}{'PMOS um':>9s}{'NMOS um':>9s}{'edge ps':>9s}{typical + ' mW':>10s}{slow + ' %':>11s}"]
    for point in points:
        lines.append(f"  {point['scale']:6.3f}{point['scale'] * width[0]:9.1f}{point['scale'] * width[1]:9.2f}"
                     f"{1e12 * point['edge']:9.0f}{1e3 * point['supply']:10.1f}{100 * point['efficiency']:11.2f}")
    verdict = "meets both rows" if choice["margin"] >= 0 else "misses a row"
    lines.append(f"  choice: PMOS {choice['scale'] * width[0]:.1f} um, NMOS {choice['scale'] * width[1]:.2f} um, "
                 f"{1e12 * choice['edge']:.0f} ps edges at {typical}, {1e3 * choice['supply']:.1f} mW and "
                 f"{100 * choice['efficiency']:.2f}%, {verdict} (smaller margin {100 * choice['margin']:.1f}%)")
    return lines


def _reference_lines(design, typical, slow):
    reference = design.get("reference")
    if reference is None:
        return ["  top bench at this point: no reference run given"]
    lines = [f"  top bench at this point, run {reference['run']}:"]
    for name, figures in reference["corners"].items():
        text = ", ".join(f"{key.rsplit('_', 1)[0].replace('_', ' ')} {value:g} {REFERENCE_FIGURES[key]}"
                         for key, value in figures.items())
        lines.append(f"    {name}: {text}")
    return lines


def _stage_lines(design, drive, corners, typical="tt", slow="ss_hot", fast="ff_cold"):
    stage = drive["stage"]
    points, best, met = stage_search(design, drive, corners, typical, slow, fast)
    low, high = stage["failing_bin"]
    lines = ["", f"search at N = 32 over unit C, switch scale (against PMOS {drive['pmos_width']:g} um, NMOS "
             f"{stage['nmos_fingers']} x {drive['nmos_width'] / stage['nmos_fingers']:g} um) and rx; legal: rx at most "
             f"{stage['rx_max']:g} ohm, NMOS fingers outside {low:g} to {high:g} um; {fast} HD3 with "
             f"{corners[fast]['cap']} capacitors",
             f"  {'C fF':>6s}{'scale':>7s}{'finger':>8s}{'rx':>6s}{typical + ' mW':>9s}{slow + ' %':>10s}"
             f"{fast + ' HD3':>13s}{'rx,opt':>8s}{'peak err':>10s}  verdict"]
    for point in points:
        head = f"  {point['C'] * 1e15:6.1f}{point['scale']:7.3f}{point['finger']:8.2f}"
        if point["reason"] is not None:
            rx = "" if point["rx"] is None else f"{point['rx']:6g}"
            lines.append(f"{head}{rx:>6s}  rejected: {point['reason']}")
            continue
        verdict = []
        if not point["legal"]:
            verdict.append(f"rx over {stage['rx_max']:g} ohm")
        if point["supply"] > SUPPLY_LIMIT:
            verdict.append("supply")
        if point["efficiency"] < EFFICIENCY_LIMIT:
            verdict.append("efficiency")
        if point["error"] > PEAK_LIMIT:
            verdict.append("rx_peak")
        lines.append(f"{head}{point['rx']:6g}{1e3 * point['supply']:9.1f}{100 * point['efficiency']:10.2f}"
                     f"{point['hd3']:13.2f}{point['rx_opt']:8.1f}{100 * point['error']:9.1f}" + ("b" if point["at_end"] else " ")
                     + "  " + ("misses " + ", ".join(verdict) if verdict else "meets all"))
    lines.append("  (b: the peak is at the end of the rxsweep points, so the error is a bound)")
    for label, point in [("best point, rows met", best), ("best point with rx_peak met", met)]:
        lines.append("")
        if point is None:
            lines.append(f"  {label}: none in the search")
            continue
        lines += _point_lines(label, design, drive, point, typical, slow, fast)
    return lines


def _point_lines(label, design, drive, point, typical, slow, fast):
    scale = point["scale"]
    values = design_values(with_design(design, N=32, cunit_design=point["C"], rx=point["rx"]))
    density, edge = MIM_CORNERS["nom"]
    side = math.sqrt(point["C"] / density) - edge
    stage = drive["stage"]
    return [
        f"  {label}: C = {point['C'] * 1e15:g} fF ({side:.2f} um square), PMOS {scale * drive['pmos_width']:.2f} um, "
        f"NMOS {stage['nmos_fingers']} x {point['finger']:.2f} um, rx = {point['rx']:g} ohm, switch drivers and "
        f"gating at {scale:g} times",
        f"    L1 = {values.L1 * 1e9:.3f} nH, L2 = {values.L2 * 1e9:.3f} nH, C3 = {values.C3 * 1e15:.0f} fF, "
        f"Cm = {values.Cm * 1e15:.0f} fF" if values.C3 is not None else
        f"    L1 = {values.L1 * 1e9:.3f} nH, L2 = {values.L2 * 1e9:.3f} nH, Cm = {values.Cm * 1e15:.0f} fF",
        f"    {typical} supply {1e3 * point['supply']:.1f} mW, {slow} efficiency {100 * point['efficiency']:.2f}%, "
        f"{fast} HD3 {point['hd3']:.1f} dBc, ss_cold r_p/r_n {point['ratio']:.2f} (switch tables)",
        f"    rx,opt {point['rx_opt']:.1f} ohm, peak at {point['peak']:.1f} ohm"
        + (" (end of the points)" if point["at_end"] else "") + f", error {100 * point['error']:.1f}%, "
        f"smaller margin {100 * point['margin']:.1f}%",
    ]


def report(design, corners, drive=None):
    """Printable budget of every corner at code N and code N/2, with the analysis where tt and ss_hot are given."""
    values = design_values(design)
    lines = [
        f"design at rx = {design['rx']:g} ohm, C = {design['cunit_design'] * 1e15:g} fF, N = {design['N']}, "
        f"f = {design['f'] / 1e9:g} GHz" + (", with trap" if values.C3 is not None else ""),
        f"  L1 = {values.L1 * 1e9:.4f} nH",
        f"  R1 = {values.R1:.3f} ohm",
        f"  Cm = {values.Cm * 1e12:.4f} pF",
        f"  L2 = {values.L2 * 1e9:.4f} nH",
        f"  R2 = {values.R2:.3f} ohm",
    ]
    if values.C3 is not None:
        lines += _trap_lines(design, values)
    for name, corner in corners.items():
        lines += _corner_lines(name, design, drive, corner)
    if "tt" in corners and "ss_hot" in corners:
        lines += _analysis_lines(design, drive, corners)
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m coilpa.budget INPUT.toml", file=sys.stderr)
        return 2
    try:
        design, drive, corners = read_input(argv[0])
        print(report(design, corners, drive))
    except (BudgetError, BadInput) as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
