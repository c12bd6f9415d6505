from pathlib import Path

import pytest

from coilpa import probed
from coilpa.wave import BadInput

CASES = Path(__file__).resolve().parent / "cases"
DECK = """save v(xarray_p.xcell0.gp) @m.xarray_p.xcell0.xmps.msky130_fd_pr__pfet_01v8[id]
tran 1p 1n
let i_pmos = @m.xarray_p.xcell0.xmps.msky130_fd_pr__pfet_01v8[id]
let i_nmos = @m.xarray_p.xcell0.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
let gp = v(xarray_p.xcell0.gp)
"""


def test_schematic_switches_keep_their_names():
    lines = probed.netlist_lines(CASES / "probed_schematic.spice")
    assert probed.fingers(lines, 1, "pfet") == [("xcell1.xmps", "sky130_fd_pr__pfet_01v8")]
    assert probed.fingers(lines, 0, "nfet") == [("xcell0.xmns", "sky130_fd_pr__nfet_01v8_lvt")]
    text = probed.expand(DECK, lines).splitlines()
    assert text[0] == DECK.splitlines()[0]
    assert text[2] == "let i_pmos = abs(@m.xarray_p.xcell0.xmps.msky130_fd_pr__pfet_01v8[id])"


def test_extracted_switches_are_the_fingers_on_the_plate_in_either_orientation():
    lines = probed.netlist_lines(CASES / "probed_extracted.spice")
    assert probed.fingers(lines, 0, "pfet") == [("x3", "sky130_fd_pr__pfet_01v8"), ("x4", "sky130_fd_pr__pfet_01v8")]
    assert probed.fingers(lines, 0, "nfet") == [("x5", "sky130_fd_pr__nfet_01v8_lvt"),
                                                ("x6", "sky130_fd_pr__nfet_01v8_lvt")]
    assert probed.fingers(lines, 1, "pfet") == [("x0", "sky130_fd_pr__pfet_01v8")]
    text = probed.expand(DECK, lines).splitlines()
    assert text[0] == ("save v(xarray_p.xcell0_gp) @m.xarray_p.x3.msky130_fd_pr__pfet_01v8[id] "
                       "@m.xarray_p.x4.msky130_fd_pr__pfet_01v8[id]")
    assert text[2] == ("let i_pmos = (abs(@m.xarray_p.x3.msky130_fd_pr__pfet_01v8[id]) "
                       "+ abs(@m.xarray_p.x4.msky130_fd_pr__pfet_01v8[id]))")
    assert text[3] == ("let i_nmos = (abs(@m.xarray_p.x5.msky130_fd_pr__nfet_01v8_lvt[id]) "
                       "+ abs(@m.xarray_p.x6.msky130_fd_pr__nfet_01v8_lvt[id]))")
    assert text[4] == "let gp = v(xarray_p.xcell0_gp)"


def test_includes_are_followed(tmp_path):
    (tmp_path / "top.spice").write_text(f".include {CASES / 'probed_extracted.spice'}\n")
    lines = probed.netlist_lines(tmp_path / "top.spice")
    assert len(probed.fingers(lines, 0, "pfet")) == 2


def test_missing_array_or_switch_fails(tmp_path):
    (tmp_path / "other.spice").write_text(".subckt lo_buffer a b\n.ends\n")
    with pytest.raises(BadInput):
        probed.fingers(probed.netlist_lines(tmp_path / "other.spice"), 0, "pfet")
    with pytest.raises(BadInput):
        probed.fingers(probed.netlist_lines(CASES / "probed_extracted.spice"), 5, "pfet")
    with pytest.raises(BadInput):
        probed.netlist_lines(tmp_path / "missing.spice")


def test_magnitude_sum_of_one_and_of_several():
    assert probed.magnitude_sum(["a", "b"]) == "(abs(a) + abs(b))"
    assert probed.magnitude_sum(["b", "a"]) == "(abs(b) + abs(a))"
    assert probed.magnitude_sum(["a"]) == "abs(a)"
