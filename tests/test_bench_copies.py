import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# benches that rebuild the integrator around the op-amp drawn alone, with their instances of Rz and C
COPIES = {
    "benches/pm_ota.sp": {"xrz": "rz", "xcint": "c"},
    "benches/ota_drive.sp": {"xrz_100k": "rz", "xrz_10k": "rz", "xcint_100k": "c", "xcint_10k": "c"},
}


def sizes(path, names):
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in names:
            found[words[0]] = {key: value for key, value in re.findall(r"(\w+)=([\w.]+)", " ".join(words[1:]))}
    missing = set(names) - set(found)
    assert not missing, f"{path} has no {', '.join(sorted(missing))}"
    return found


def test_integrator_copies_follow_the_core():
    core = sizes("spice/rdc_core.spice", ["xrz", "xcint"])
    design = {"rz": core["xrz"], "c": core["xcint"]}
    assert design["rz"]["l"] and design["c"]["m"]
    for path, names in COPIES.items():
        for name, found in sizes(path, names).items():
            assert found == design[names[name]], f"{path}: {name} is {found}, the core's is {design[names[name]]}"


def test_a_stale_copy_is_found(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "rdc_core.spice").write_text("xrz a b c res w=1.41 l=4.51\nxcint a b cap w=25 l=25 m=16\n")
    (tmp_path / "benches" / "stale.sp").write_text("xrz a b c res w=1.41 l=4.44\n")
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    core = sizes("spice/rdc_core.spice", ["xrz"])
    stale = sizes("benches/stale.sp", ["xrz"])
    assert core["xrz"] != stale["xrz"]
