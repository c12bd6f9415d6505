import csv
import math
import sys
from pathlib import Path

from coilpa.wave import BadInput

CODES = 33
CSV_COLUMNS = ["code", "amplitude_v", "pout_dbm", "supply_ma", "endpoint_v"]


def amplitudes_by_code(rows):
    """Amplitudes of codes 0 to 32 in code order, from (code, amplitude) pairs."""
    found = {}
    for code, amplitude in rows:
        if not str(code).strip().isdigit():
            raise BadInput(f"code {code!r} is not a whole number")
        number = int(code)
        try:
            value = float(amplitude)
        except (TypeError, ValueError):
            raise BadInput(f"amplitude {amplitude!r} of code {number} is not a number") from None
        if not 0 <= number < CODES:
            raise BadInput(f"code {number} is outside 0 to {CODES - 1}")
        if number in found:
            raise BadInput(f"code {number} is given twice")
        if not math.isfinite(value):
            raise BadInput(f"amplitude of code {number} is {value}")
        found[number] = value
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise BadInput(f"no amplitude for code {', '.join(map(str, missing))}")
    return [found[code] for code in range(CODES)]


def endpoint_line(amplitudes):
    """LSB and the endpoint line through codes 0 and 32."""
    if len(amplitudes) != CODES:
        raise BadInput(f"{len(amplitudes)} amplitudes, expected {CODES}")
    try:
        amplitudes = [float(value) for value in amplitudes]
    except (TypeError, ValueError):
        raise BadInput("an amplitude is not a number") from None
    if not all(math.isfinite(value) for value in amplitudes):
        raise BadInput("an amplitude is not finite")
    if not amplitudes[-1] > amplitudes[0]:
        raise BadInput(f"amplitude of code 32 ({amplitudes[-1]:g}) is not above that of code 0 ({amplitudes[0]:g})")
    lsb = (amplitudes[-1] - amplitudes[0]) / (CODES - 1)
    return lsb, [amplitudes[0] + code * lsb for code in range(CODES)]


def inl(amplitudes):
    lsb, line = endpoint_line(amplitudes)
    return [(value - ideal) / lsb for value, ideal in zip(amplitudes, line)]


def dnl(amplitudes):
    lsb, _ = endpoint_line(amplitudes)
    return [(upper - lower) / lsb - 1 for lower, upper in zip(amplitudes, amplitudes[1:])]


def worst(errors):
    """Code and value of the error with the largest magnitude; the first such code on a tie."""
    if not errors:
        raise BadInput("no errors to judge")
    code = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return code, errors[code]


def figures(amplitudes):
    dnl_code, dnl_worst = worst(dnl(amplitudes))
    inl_code, inl_worst = worst(inl(amplitudes))
    return {"dnl_lsb": abs(dnl_worst), "dnl_worst_code": dnl_code, "inl_lsb": abs(inl_worst),
            "inl_worst_code": inl_code}


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for row in rows:
            writer.writerow([row["code"]] + [f"{row[name]:.9g}" for name in CSV_COLUMNS[1:]])


def read_csv(path):
    """Amplitudes of codes 0 to 32 from amam.csv; a missing column, code or number fails."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != CSV_COLUMNS:
        raise BadInput(f"{path}: the header is not {','.join(CSV_COLUMNS)}")
    pairs = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(CSV_COLUMNS):
            raise BadInput(f"{path}:{number}: {len(row)} fields, expected {len(CSV_COLUMNS)}")
        for name, field in zip(CSV_COLUMNS[1:], row[1:]):
            try:
                float(field)
            except ValueError:
                raise BadInput(f"{path}:{number}: {name} is not a number ({field})") from None
        pairs.append((row[0], row[1]))
    try:
        return amplitudes_by_code(pairs)
    except BadInput as error:
        raise BadInput(f"{path}: {error}") from None


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m coilpa.linearity AMAM_CSV", file=sys.stderr)
        return 2
    try:
        values = figures(read_csv(argv[1]))
    except BadInput as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
