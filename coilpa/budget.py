"""Power budget of the SCPA from its Thevenin half-circuit.

The closed forms are equations (1) to (10) of "Design optimization guidelines
for a class of RF switched-capacitor power amplifiers", Section 3. The
harmonic response is solved on the same half-circuit, driven by a bottom-plate
pulse of width d T. Odd harmonics are differential and reach the load as
RL/2. Even harmonics are common to both sides, so the load midpoint is open
for them and they only circulate through the switches, the array, L1 and the
L2-Cm branch.

Usage: python3 -m coilpa.budget INPUT.toml
"""

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Charge shared between active and idle cells converges as 1/count, so the
# sum runs far past the harmonics that reach the load.
HARMONICS = 4000

# Cm is drawn as this many equal MIM squares, as in circuits/output_network.spice
CM_UNITS = 4

# kit MIM density (F/um^2) and edge added to each side (um) at each cap corner
MIM_CORNERS = {
    "nom": (2.0e-15, 0.15),
    "high": (2.23e-15, 0.245),
    "low": (1.78e-15, 0.055),
}


class BudgetError(ValueError):
    """An input that can't be budgeted."""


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


# half-circuit

@dataclass
class Network:
    """One side of the amplifier at the carrier omega, as built at one corner."""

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

    def thevenin(self, n):
        """Thevenin impedance and gain (over the source) at the carrier, for n active cells."""
        branch = (self.r_on + 1 / (1j * self.omega * self.C)) / self.N
        shunt = self.R1 + 1j * self.omega * self.L1
        impedance = branch * shunt / (branch + shunt)
        gain = n / self.N * shunt / (branch + shunt)
        return impedance, gain


def pulse_harmonics(vdd, d, count):
    """Peak phasors of harmonics 1 to count of a 0 to vdd pulse high over [0, d T)."""
    k = np.arange(1, count + 1)
    return k, 2 * vdd / (k * math.pi) * np.sin(k * math.pi * d) * np.exp(-1j * k * math.pi * d)


def solve(network, n, vdd, d, count=HARMONICS):
    """Per-harmonic powers of one side (W), for n of N cells active.

    Returns a dict of arrays over k = 1..count: source, r_on, R1, R2, load.
    """
    if not 0 <= n <= network.N:
        raise BudgetError(f"{n} active cells of {network.N}")
    k, source = pulse_harmonics(vdd, d, count)
    omega = k * network.omega
    odd = k % 2 == 1

    # element impedances
    branch = network.r_on + 1 / (1j * omega * network.C)
    shunt = network.R1 + 1j * omega * network.L1
    end = np.where(odd, 1 / (1j * omega * network.Cm + 2 / network.RL), 1 / (1j * omega * network.Cm))
    series = network.R2 + 1j * omega * network.L2 + end

    # top node
    top = n * source / branch / (network.N / branch + 1 / shunt + 1 / series)
    active = (source - top) / branch
    idle = top / branch
    current_shunt = top / shunt
    current_series = top / series
    rf = current_series * end

    # powers
    return {
        "k": k,
        "source": n * 0.5 * np.real(source * np.conj(active)),
        "r_on": 0.5 * network.r_on * (n * np.abs(active) ** 2 + (network.N - n) * np.abs(idle) ** 2),
        "R1": 0.5 * network.R1 * np.abs(current_shunt) ** 2,
        "R2": 0.5 * network.R2 * np.abs(current_series) ** 2,
        "load": np.where(odd, 0.5 * np.abs(rf) ** 2 / (network.RL / 2), 0.0),
    }


# input

DESIGN_KEYS = {"N": int, "f": float, "RL": float, "Q1": float, "Q2": float, "rx": float, "cunit_design": float}
CORNER_KEYS = {
    "vdd": float,
    "r_on_n": float,
    "r_on_p": float,
    "cunit": float,
    "cap": str,
    "d": float,
    "driver_energy": float,
    "lo_current": float,
    "switch_cap": float,
}
CORNER_OPTIONAL = {"idle_energy": float}


def _value(table, key, kind, where):
    if key not in table:
        raise BudgetError(f"{where}: missing key {key}")
    value = table[key]
    if kind is str:
        if not isinstance(value, str):
            raise BudgetError(f"{where}.{key}: expected a string, got {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BudgetError(f"{where}.{key}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise BudgetError(f"{where}.{key}: not a finite number ({value})")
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


def read_input(path):
    """Design and corners of a budget input file, checked."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path}: not valid TOML ({error})") from None
    unknown = sorted(set(data) - {"design", "corner"})
    if unknown:
        raise BudgetError(f"{path}: unknown table {', '.join(unknown)}")
    if "design" not in data:
        raise BudgetError(f"{path}: missing table [design]")

    try:
        design = _table(data["design"], DESIGN_KEYS, {}, "design")
        _positive(design, ["N", "f", "RL", "Q1", "Q2", "cunit_design"], "design")
        if not 0 < design["rx"] < design["RL"] / 2:
            raise BudgetError(f"design.rx: {design['rx']} ohm is outside (0, RL/2) = (0, {design['RL'] / 2:g})")

        corners = data.get("corner")
        if not isinstance(corners, dict) or not corners:
            raise BudgetError("no [corner.NAME] table")
        checked = {}
        for name, table in corners.items():
            where = f"corner.{name}"
            values = _table(table, CORNER_KEYS, CORNER_OPTIONAL, where)
            values.setdefault("idle_energy", 0.0)
            _positive(values, ["vdd", "r_on_n", "r_on_p", "cunit"], where)
            _not_negative(values, ["driver_energy", "idle_energy", "lo_current", "switch_cap"], where)
            if not 0 < values["d"] < 1:
                raise BudgetError(f"{where}.d: pulse width {values['d']} is outside (0, 1) of a period")
            if values["cap"] not in MIM_CORNERS:
                raise BudgetError(f"{where}.cap: expected one of {', '.join(MIM_CORNERS)}, got {values['cap']!r}")
            checked[name] = values
    except BudgetError as error:
        raise BudgetError(f"{path}: {error}") from None
    return design, checked


# budget

@dataclass
class Design:
    """Coil and match values of the design rx, from the tt unit capacitor."""

    omega: float
    L1: float
    R1: float
    Cm: float
    L2: float
    R2: float


def design_values(design):
    omega = 2 * math.pi * design["f"]
    coil = L1(design["N"], design["cunit_design"], omega)
    match = Cm(design["rx"], design["RL"], omega)
    return Design(
        omega=omega,
        L1=coil,
        R1=R1(coil, omega, design["Q1"]),
        Cm=match,
        L2=L2(design["rx"], design["RL"], match),
        R2=R2(design["rx"], design["RL"], design["Q2"]),
    )


def corner_network(design, corner):
    """Half-circuit at a corner: L1, L2 and their R stay, C and Cm move."""
    values = design_values(design)
    return Network(
        N=design["N"],
        omega=values.omega,
        C=corner["cunit"],
        r_on=(corner["r_on_n"] + corner["r_on_p"]) / 2,
        L1=values.L1,
        R1=values.R1,
        L2=values.L2,
        R2=values.R2,
        Cm=mim_at_corner(values.Cm, corner["cap"], CM_UNITS),
        RL=design["RL"],
    )


def code_budget(design, corner, n, count=HARMONICS):
    """Supply power terms (W), output power, HD3 and efficiency for n active cells a side."""
    network = corner_network(design, corner)
    side = solve(network, n, corner["vdd"], corner["d"], count)
    even = side["k"] % 2 == 0
    frequency = design["f"]
    vdd = corner["vdd"]

    budget = {
        "pout": 2 * side["load"][0],
        "harmonics": 2 * float(np.sum(side["load"][1:])),
        "r_on": 2 * float(np.sum(side["r_on"])),
        "R1": 2 * float(np.sum(side["R1"])),
        "R2": 2 * float(np.sum(side["R2"])),
        "even": 2 * float(np.sum(side["r_on"][even] + side["R1"][even] + side["R2"][even])),
        "array": 2 * float(np.sum(side["source"])),
        "drivers": 2 * n * corner["driver_energy"] * frequency,
        "idle": 2 * (design["N"] - n) * corner["idle_energy"] * frequency,
        "lo": corner["lo_current"] * vdd,
        "parasitics": 2 * n * corner["switch_cap"] * vdd**2 * frequency,
    }
    budget["total"] = sum(budget[key] for key in ["array", "drivers", "idle", "lo", "parasitics"])
    budget["efficiency"] = budget["pout"] / budget["total"] if budget["total"] > 0 else 0.0
    third = side["load"][2]
    budget["hd3"] = 10 * math.log10(third / side["load"][0]) if third > 0 and side["load"][0] > 0 else -math.inf
    return budget


def dbm(power):
    return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf


# report

ROWS = [
    ("output power, fundamental", "pout"),
    ("output power, harmonics", "harmonics"),
    ("loss in r_on", "r_on"),
    ("loss in R1", "R1"),
    ("loss in R2", "R2"),
    ("  r_on, R1, R2 at even harmonics", "even"),
    ("array", "array"),
    ("drivers and gating", "drivers"),
    ("idle cells", "idle"),
    ("LO buffer and phase generator", "lo"),
    ("switch-node parasitics", "parasitics"),
    ("total", "total"),
]


def report(design, corners):
    """Printable budget of every corner at code N and code N/2."""
    values = design_values(design)
    N = design["N"]
    half = N // 2
    lines = [
        f"design at rx = {design['rx']:g} ohm, C = {design['cunit_design'] * 1e15:g} fF, N = {N}, f = {design['f'] / 1e9:g} GHz",
        f"  L1 = {values.L1 * 1e9:.4f} nH",
        f"  R1 = {values.R1:.3f} ohm",
        f"  Cm = {values.Cm * 1e12:.4f} pF",
        f"  L2 = {values.L2 * 1e9:.4f} nH",
        f"  R2 = {values.R2:.3f} ohm",
    ]
    for name, corner in corners.items():
        network = corner_network(design, corner)
        impedance, _ = network.thevenin(N)
        optimum = rx_opt(design["RL"], design["Q2"], impedance.real, impedance.imag)
        full = code_budget(design, corner, N)
        part = code_budget(design, corner, half)
        lines += [
            "",
            f"corner {name}: vdd = {corner['vdd']:g} V, r_on = {network.r_on:.2f} ohm, "
            f"C = {network.C * 1e15:.2f} fF, Cm = {network.Cm * 1e12:.4f} pF, d = {corner['d']:g}",
            f"  A = {impedance.real:.2f} ohm",
            f"  B = {impedance.imag:.2f} ohm",
            f"  rx,opt = {optimum:.2f} ohm" + ("" if optimum < design["RL"] / 2 else ", outside (0, RL/2)"),
            f"  {'':32s}{'code ' + str(N):>12s}{'code ' + str(half):>12s}",
            f"  {'output power (dBm)':32s}{dbm(full['pout']):12.2f}{dbm(part['pout']):12.2f}",
            f"  {'HD3 (dBc)':32s}{full['hd3']:12.2f}{part['hd3']:12.2f}",
            f"  {'efficiency (%)':32s}{100 * full['efficiency']:12.2f}{100 * part['efficiency']:12.2f}",
            "  supply power (mW)",
        ]
        lines += [f"  {label:32s}{1e3 * full[key]:12.2f}{1e3 * part[key]:12.2f}" for label, key in ROWS]
        lines.append(f"  step from code {half} to code {N} = {dbm(full['pout']) - dbm(part['pout']):.2f} dB")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m coilpa.budget INPUT.toml", file=sys.stderr)
        return 2
    try:
        design, corners = read_input(argv[0])
        print(report(design, corners))
    except BudgetError as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
