import os
import subprocess
from pathlib import Path

import gdstk
import pytest

from rdc import mim_plates

RULES = """tech
end
extract
 style ngspice variants (),(orig),(si),(hrhc)
 variants (),(orig),(si)
 defaultoverlap     allm4 metal4 allm3 metal3 84.03
 variants (hrhc),(lrhc)
 defaultoverlap     allm4 metal4 allm3 metal3 57.6
 variants *
end
"""


def layout(path, plates):
    """One capm rectangle for each (x, width, height, metal4 inset), metal3 under all of it."""
    cell = gdstk.Cell("top")
    for x, width, height, inset in plates:
        cell.add(gdstk.rectangle((x, 0), (x + width, height), layer=89, datatype=44))
        cell.add(gdstk.rectangle((x - 0.5, -0.5), (x + width + 0.5, height + 0.5), layer=70, datatype=20))
        cell.add(gdstk.rectangle((x + inset, inset), (x + width - inset, height - inset), layer=71, datatype=20))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


@pytest.fixture
def tech(tmp_path):
    path = tmp_path / "test.tech"
    path.write_text(RULES)
    return path


def test_default_style_rule(tech):
    assert mim_plates.area_capacitance(tech) == pytest.approx(84.03e-18)


def test_tech_without_rule_fails(tmp_path):
    path = tmp_path / "bare.tech"
    path.write_text("extract\n variants (hrhc)\n defaultoverlap allm4 metal4 allm3 metal3 57.6\nend\n")
    with pytest.raises(mim_plates.PlateError):
        mim_plates.area_capacitance(path)
    with pytest.raises(mim_plates.PlateError):
        mim_plates.area_capacitance(tmp_path / "missing.tech")


def test_known_overlap(tmp_path, tech):
    # metal4 1 um inside a 10 x 8 capm: 8 x 6 = 48 um2 between the plates
    gds = layout(tmp_path / "one.gds", [(0, 10, 8, 1)])
    assert mim_plates.overlaps(gds) == {(8.0, 10.0): [pytest.approx(48.0)]}
    netlist = tmp_path / "one.spice"
    netlist.write_text(".subckt one a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=8\nC0 b a 5f\n.ends\n")
    changed = mim_plates.remove(netlist, gds, tmp_path / "out.spice", tech)
    before, after = changed[("a", "b")]
    assert before == pytest.approx(5e-15)
    assert before - after == pytest.approx(48 * 84.03e-18)
    text = (tmp_path / "out.spice").read_text()
    assert "C0 b a 9.6656e-16" in text and "X0 a b" in text and text.startswith("* one.spice without")


def test_two_sizes_and_units(tmp_path, tech):
    # two 10 x 8 units on one pair and a 6 x 6 unit, inset 0.5, on another
    gds = layout(tmp_path / "two.gds", [(0, 10, 8, 0.5), (20, 8, 10, 0.5), (40, 6, 6, 0.5)])
    netlist = tmp_path / "two.spice"
    netlist.write_text("X0 p q sky130_fd_pr__cap_mim_m3_1 w=10 l=8\nX1 p q sky130_fd_pr__cap_mim_m3_1 w=8 l=10\n"
                       "X2 r s sky130_fd_pr__cap_mim_m3_1 w=6 l=6\nC0 p q 20f\nC1 s r 3f\nC2 p s 1f\n")
    changed = mim_plates.remove(netlist, gds, tmp_path / "out.spice", tech)
    assert changed[("p", "q")][0] - changed[("p", "q")][1] == pytest.approx(2 * 9 * 7 * 84.03e-18)
    assert changed[("r", "s")][0] - changed[("r", "s")][1] == pytest.approx(5 * 5 * 84.03e-18)
    assert ("p", "s") not in changed


@pytest.mark.parametrize("netlist, reason", [
    ("X0 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=8\n", "expected one capacitor"),
    ("X0 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=8\nC0 a b 1f\n", "less than"),
    ("X0 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=8\nC0 a b\n", "expected C name"),
    ("X0 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=8\nC0 a b 5q\n", "not a capacitance"),
    ("X0 a b sky130_fd_pr__cap_mim_m3_1 w=6 l=8\nC0 a b 5f\n", "no capm shape"),
    ("X0 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=8\nX1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=8\nC0 a b 50f\n",
     "2 MIM devices"),
    ("C0 a b 5f\n", "no sky130_fd_pr__cap_mim_m3_1"),
])
def test_bad_netlist_fails(tmp_path, tech, netlist, reason):
    gds = layout(tmp_path / "one.gds", [(0, 10, 8, 1)])
    path = tmp_path / "bad.spice"
    path.write_text(netlist)
    with pytest.raises(mim_plates.PlateError, match=reason):
        mim_plates.remove(path, gds, tmp_path / "out.spice", tech)
    assert not (tmp_path / "out.spice").exists()


def test_unequal_units_fail(tmp_path, tech):
    gds = layout(tmp_path / "two.gds", [(0, 10, 8, 1), (20, 10, 8, 2)])
    netlist = tmp_path / "two.spice"
    netlist.write_text("X0 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=8\nX1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=8\n"
                       "C0 a b 50f\n")
    with pytest.raises(mim_plates.PlateError, match="differ"):
        mim_plates.remove(netlist, gds, tmp_path / "out.spice", tech)


def test_missing_files_fail(tmp_path, tech):
    with pytest.raises(mim_plates.PlateError):
        mim_plates.overlaps(tmp_path / "none.gds")
    with pytest.raises(mim_plates.PlateError):
        mim_plates.parse(tmp_path / "none.spice")
    assert mim_plates.main([str(tmp_path / "none.gds"), str(tmp_path / "none.spice"),
                            "--out", str(tmp_path / "out.spice")]) == 1


def test_one_unit_extracted_alone(tmp_path):
    """One 25 x 25 um unit drawn by the kit's generator and extracted alone by Magic: the plates show
    the metal4-metal3 overlap through capm beside the device, and the term computed from the GDS
    accounts for all but the top plate's fringe."""
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    assert rc.is_file(), f"{rc}: the kit's Magic start-up file is missing"
    (tmp_path / "unit.tcl").write_text(
        "load unit -silent\n"
        "sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 25 l 25}]\n"
        "save unit\ngds write unit.gds\nextract all\next2spice cthresh 0\next2spice\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "unit.tcl"], cwd=tmp_path,
                   stdin=subprocess.DEVNULL, capture_output=True, check=True, timeout=300)
    _, devices, capacitors = mim_plates.parse(tmp_path / "unit.spice")
    assert len(devices) == 1
    top, bottom, size = devices[0]
    assert size == (25.0, 25.0)
    plates = [value for a, b, value in capacitors.values() if {a, b} == {top, bottom}]
    assert len(plates) == 1
    assert 50e-15 < plates[0] < 60e-15

    changed = mim_plates.remove(tmp_path / "unit.spice", tmp_path / "unit.gds", tmp_path / "out.spice")
    before, after = changed[tuple(sorted((top, bottom)))]
    assert before - after == pytest.approx(605.65 * 84.03e-18, rel=1e-3)
    assert 0 < after < 0.1 * before
