from pathlib import Path

import pytest

from coilpa import switch_tables
from coilpa.wave import BadInput

ROOT = Path(__file__).resolve().parents[1]

UNIT = """.subckt array_side_unit gp_pre gn_pre top vdd vss
XMPD gp gp_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98   ; driver
XMPS plate gp vdd vdd sky130_fd_pr__pfet_01v8 w=11.52 l=0.15 nf=4 ad=1.67 as=2.51 pd=12.68 ps=19.02   ; switch
XMNS1 plate gn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.04 l=0.15 ad=0.59 as=0.59 pd=4.66 ps=4.66
XMNS2 plate gn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.04 l=0.15 ad=0.59 as=0.59 pd=4.66 ps=4.66
XCU top plate sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
.ends array_side_unit
"""


def test_header_follows_the_corner():
    text = switch_tables.header({"process": "ss", "vdd": 1.62, "temp": 125, "res": "high", "cap": "low"})
    assert "parameters_fet_ss.spice" in text
    assert "rescap/res_high__cap_low.spice" in text and "parameters_cap_low.spice" in text
    assert ".temp 125" in text and ".param vdd=1.62" in text
    typical = switch_tables.header({"process": "tt", "vdd": 1.8, "temp": 27})
    assert "res_typical__cap_typical.spice" in typical and "parameters_res_nom.spice" in typical


def test_plate_switches_of_the_unit(tmp_path):
    schematic = tmp_path / "array_side.spice"
    schematic.write_text(UNIT)
    assert switch_tables.schematic_switches(schematic) == [
        ("sky130_fd_pr__nfet_01v8_lvt", 2.04, 1),
        ("sky130_fd_pr__nfet_01v8_lvt", 2.04, 1),
        ("sky130_fd_pr__pfet_01v8", 11.52, 4),
    ]


def test_deck_writes_the_nmos_as_single_fingers():
    deck = switch_tables.deck_switches(ROOT / "budget" / "switch.sp")
    nmos = [device for device in deck if "nfet" in device[0]]
    assert len(nmos) == 2 and all(fingers == 1 and not 3 <= width <= 5 for _, width, fingers in nmos)
    assert [device[0] for device in deck if "pfet" in device[0]] == ["sky130_fd_pr__pfet_01v8"]


def test_missing_switch_fails(tmp_path):
    schematic = tmp_path / "array_side.spice"
    schematic.write_text("XMPS plate gp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15\n")
    with pytest.raises(BadInput):
        switch_tables.schematic_switches(schematic)
    deck = tmp_path / "switch.sp"
    deck.write_text("XMPS pdrain pgate psource psource sky130_fd_pr__pfet_01v8 w=18 l=0.15\n")
    with pytest.raises(BadInput, match="both a pfet and an nfet"):
        switch_tables.deck_switches(deck)
