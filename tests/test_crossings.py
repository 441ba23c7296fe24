import pytest

from rdc import crossings

LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
vout_op_10k = 0.859121
dc_gain_db          =  6.808531e+01
pm_deg = 88.8022
pm_deg = 62.5
pm_deg = 64.1
offset_diff_mv = -0.0021
offset_diff_mv = 0.0004
Warning: a = b
"""


def test_repeats_give_a_range():
    figures = crossings.parse_log(LOG)
    assert figures["vout_op_10k"] == (0.859121, 0.859121)
    assert figures["dc_gain_db"] == (68.08531, 68.08531)
    assert figures["pm_deg"] == (62.5, 88.8022)
    assert "doing" not in figures and "warning" not in figures


def test_worst_follows_the_bound():
    figures = crossings.parse_log(LOG)
    assert crossings.worst(figures, "pm_deg", "min") == 62.5
    assert crossings.worst(figures, "pm_deg", "max") == 88.8022
    # an offset is worst by magnitude, whichever end holds it
    assert crossings.worst(figures, "offset_diff_mv", "max") == 0.0021
    swapped = {"offset_diff_mv": (-0.0004, 0.0021)}
    assert crossings.worst(swapped, "offset_diff_mv", "max") == 0.0021


@pytest.mark.parametrize("text", ["", "Error: no such vector\npm_deg = \n", "pm_deg = abc"])
def test_log_without_figures_fails(text):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log(text)


def test_missing_run_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.figures_of(tmp_path / "absent")
