import importlib.util
from pathlib import Path

import pytest

from coilpa import probed

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("array_side_layout", ROOT / "layout" / "array_side.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)


def test_every_place_used_once():
    places = layout.placement()
    assert len(places) == layout.CELLS
    assert sorted(places) == sorted((column, row) for column in range(layout.COLUMNS) for row in (1, -1))


def test_groups_of_four_centred():
    centre = layout.COLUMNS * layout.PITCH / 2
    places = layout.placement()
    for start in range(0, layout.CELLS, 4):
        points = [layout.cap_centre(*place) for place in places[start:start + 4]]
        assert sum(x for x, _ in points) / 4 == pytest.approx(centre)
        assert sum(y for _, y in points) / 4 == pytest.approx(0.0, abs=1e-9)


def test_prefix_centroids_within_one_pitch():
    offsets = layout.prefix_offsets()
    assert len(offsets) == layout.CELLS
    assert max(offsets) < 1.0
    assert offsets[-1] == pytest.approx(0.0, abs=1e-9)


def test_layout_written(tmp_path):
    path = tmp_path / "array_side.gds"
    layout.main(["array_side.py", str(path)])
    drawn = layout.db.Layout()
    drawn.read(str(path))
    top = drawn.top_cell()
    assert top.name == "array_side"
    texts = set()
    for index in drawn.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text_string)
    ports = {f"gp_pre{k}" for k in range(32)} | {f"gn_pre{k}" for k in range(32)} | {"top", "vdd", "vss"}
    assert texts == ports


def schematic_widths():
    """Width of each device of array_side_unit and the capacitor side, from the schematic."""
    body = probed.subcircuit(probed.netlist_lines(ROOT / "circuits" / "array_side.spice"), "array_side_unit")
    widths, side = {}, None
    for words in body:
        if not words[0].upper().startswith("X"):
            continue
        words = " ".join(words).split(";")[0].split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if any("cap_mim" in word for word in words):
            side = (float(values["w"]), float(values["l"]))
        else:
            widths[words[0].upper()] = (float(values["w"]), int(values.get("nf", 1)))
    return widths, side


def test_sizes_follow_schematic():
    widths, side = schematic_widths()
    assert side == (layout.CAP_SIDE, layout.CAP_SIDE)
    assert widths["XMPS"] == pytest.approx(layout.PMOS_SWITCH)
    nmos = [widths[name] for name in widths if name.startswith("XMNS")]
    assert all(fingers == 1 for _, fingers in nmos)
    assert len(nmos) == layout.NMOS_SWITCH[1]
    assert sum(width for width, _ in nmos) == pytest.approx(layout.NMOS_SWITCH[0])
    assert widths["XMPD"][0] == pytest.approx(layout.PMOS_GP_DRIVER)
    assert widths["XMND"][0] == pytest.approx(layout.NMOS_GP_DRIVER)
    assert widths["XMPG"][0] == pytest.approx(layout.PMOS_GN_DRIVER)
    assert widths["XMNG"][0] == pytest.approx(layout.NMOS_GN_DRIVER)


def test_low_vt_fingers_outside_failing_bin():
    width, fingers = layout.NMOS_SWITCH
    assert not 3.0 <= width / fingers <= 5.0
