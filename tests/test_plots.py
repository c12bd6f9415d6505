import pytest

from coilpa import plots
from coilpa.wave import BadInput

HEADER = "code,amplitude_v,pout_dbm,supply_ma,endpoint_v\n"


def write_amam(path, codes):
    rows = "".join(f"{code},{0.1 * code},{10.0},{50.0},{0.1 * code}\n" for code in codes)
    path.write_text(HEADER + rows)
    return path


def test_efficiency_of_a_known_point():
    # 10 dBm out of 1.8 V at 50 mA is 10 mW over 90 mW
    assert plots.efficiency_pct(10.0, 50.0, 1.8) == pytest.approx(11.111, rel=1e-4)


def test_amam_rows_come_back_in_code_order(tmp_path):
    table = plots.read_amam(write_amam(tmp_path / "amam.csv", reversed(range(33))))
    assert list(table["code"]) == list(range(33))
    assert table["amplitude_v"][32] == pytest.approx(3.2)


def test_amam_missing_code_fails(tmp_path):
    with pytest.raises(BadInput):
        plots.read_amam(write_amam(tmp_path / "amam.csv", [code for code in range(33) if code != 7]))


def test_amam_missing_file_fails(tmp_path):
    with pytest.raises(BadInput):
        plots.read_amam(tmp_path / "amam.csv")


def test_amam_garbled_value_fails(tmp_path):
    path = write_amam(tmp_path / "amam.csv", range(33))
    path.write_text(path.read_text().replace("0.5,", "half,", 1))
    with pytest.raises(BadInput):
        plots.read_amam(path)


def test_rxsweep_points_read_from_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("rx_opt_ohm = 108.4\nefficiency_rx8_pct = 9.9\nefficiency_rx13_pct = 14.0\nsteps = 3\n")
    assert plots.printed(log, r"efficiency_rx([0-9.]+)_pct") == {"8": 9.9, "13": 14.0}
