import pytest

from coilpa import switch_tables
from coilpa.wave import BadInput


def test_header_follows_the_corner():
    text = switch_tables.header({"process": "ss", "vdd": 1.62, "temp": 125, "res": "high", "cap": "low"})
    assert "parameters_fet_ss.spice" in text
    assert "rescap/res_high__cap_low.spice" in text and "parameters_cap_low.spice" in text
    assert ".temp 125" in text and ".param vdd=1.62" in text
    typical = switch_tables.header({"process": "tt", "vdd": 1.8, "temp": 27})
    assert "res_typical__cap_typical.spice" in typical and "parameters_res_nom.spice" in typical


def test_switches_are_renamed_onto_the_deck(tmp_path):
    schematic = tmp_path / "array_side.spice"
    schematic.write_text(".subckt unit gp gn top vdd vss\n"
                         "XMPS plate gp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4   ; switch\n"
                         "XMNS plate gn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2\n.ends\n")
    lines = switch_tables.switches(schematic).splitlines()
    assert lines[0] == "XMPS pdrain pgate psource psource sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4"
    assert lines[1] == "XMNS ndrain ngate 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2"


def test_missing_switch_fails(tmp_path):
    schematic = tmp_path / "array_side.spice"
    schematic.write_text("XMPS plate gp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15\n")
    with pytest.raises(BadInput):
        switch_tables.switches(schematic)
