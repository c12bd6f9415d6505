"""The results tables: the corners of every included file, and run folders matched to their own corner."""

import pytest

from coilpa import results


def test_corners_of_adds_the_project_corners_after_the_lock():
    names = results.corners_of(results.CONFIGURATIONS["coilpa"])
    assert names[:4] == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert "ss_cold_lowrc" in names and "ss_hot_lowrc" in names
    assert len(names) == len(set(names))


def test_rows_without_corners_take_every_corner():
    found = {name: corners for name, _, _, _, corners, _ in results.rows(results.CONFIGURATIONS["coilpa"])}
    assert "ss_cold_lowrc" in found["pout_full"]
    assert "ss_cold_lowrc" in found["step_linear"]
    assert found["supply_power_full"] == ["tt"]


def test_partial_keeps_ss_cold_apart_from_ss_cold_lowrc(tmp_path):
    for run, value in (("ss_cold_sample_1", 1.0), ("ss_cold_lowrc", 9.0), ("ss_cold_temp_125_vdd_1.62", 2.0)):
        folder = tmp_path / "spec" / "top" / run
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"pout_dbm = {value}\n")
    assert results.partial(tmp_path, "top.pout_dbm", "ss_cold", True) == "1 to 2 E, 2 of 2 runs"
    assert results.partial(tmp_path, "top.pout_dbm", "ss_cold_lowrc", True) == "9 E, 1 of 1 runs"


def test_partial_without_a_printed_figure_is_open(tmp_path):
    (tmp_path / "spec" / "top" / "tt").mkdir(parents=True)
    assert results.partial(tmp_path, "top.pout_dbm", "tt", True) == "open"


def test_partial_with_a_garbled_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "top" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("pout_dbm = garbled\n")
    with pytest.raises(ValueError):
        results.partial(tmp_path, "top.pout_dbm", "tt", True)
