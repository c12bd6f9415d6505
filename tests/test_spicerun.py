import pytest

from coilpa import spicerun
from coilpa.wave import BadInput


def test_run_cost_reads_the_last_totals():
    text = "Transient timepoints = 100\nTotal analysis time (seconds) = 1.5\nTransient timepoints = 250\n" \
           "Total analysis time (seconds) = 3.25\n"
    assert spicerun.run_cost(text, "log") == (250, 3.25)
    assert spicerun.run_cost("Total analysis time (seconds) = 0.2\n", "log") == (0, 0.2)
    with pytest.raises(BadInput, match="no analysis time"):
        spicerun.run_cost("Transient timepoints = 100\n", "log")
    assert spicerun.run_cost(text, "log", transient=True) == (250, 3.25)
    with pytest.raises(BadInput, match="no time-point count"):
        spicerun.run_cost("Total analysis time (seconds) = 0.2\n", "log", transient=True)
