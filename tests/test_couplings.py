import os
import subprocess
import sys
from pathlib import Path

import pytest

from rdc import couplings

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
CORE = {
    "vth_vdda_ff": 3.5,
    "sen_sum_cbot_ff": 50.0,
    "sen_sum_to_vssa_ff": 14.0,
    "sen_sum_to_xota_tail_ff": 0.75,
    "sen_sum_other_ff": 14.75,
}


def run(*args, netlist=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, "-m", "rdc.couplings", *map(str, args)], capture_output=True, text=True,
                          cwd=ROOT, env=environment)


def test_known_couplings_of_the_core():
    found = couplings.figures(*couplings.read(CASES / "couplings_core.spice"))
    assert found == pytest.approx(CORE, rel=1e-9)


def test_hierarchical_names_read_as_plain_ones():
    found = couplings.figures(*couplings.read(CASES / "couplings_flat.spice"))
    assert found == pytest.approx(CORE, rel=1e-9)


def test_plate_coupling_stays_out_of_the_total():
    found = couplings.figures(*couplings.read(CASES / "couplings_core.spice"))
    assert "sen_sum_to_cbot_ff" not in found
    assert found["sen_sum_other_ff"] == pytest.approx(found["sen_sum_to_vssa_ff"] + found["sen_sum_to_xota_tail_ff"])


def test_other_subcircuits_are_left_out():
    found = couplings.figures(*couplings.read(CASES / "couplings_core.spice"))
    assert "sen_sum_to_inn_ff" not in found
    assert found["vth_vdda_ff"] < 10


def test_spice_suffixes():
    assert couplings.value_of("4f") == pytest.approx(4e-15)
    assert couplings.value_of("1.5p") == pytest.approx(1.5e-12)
    assert couplings.value_of("2e-15") == pytest.approx(2e-15)
    assert couplings.value_of("3fF") == pytest.approx(3e-15)
    with pytest.raises(ValueError):
        couplings.value_of("1.0e-1x4")


def test_missing_file_fails(tmp_path):
    with pytest.raises(couplings.NetlistError):
        couplings.read(tmp_path / "absent.spice")


@pytest.mark.parametrize("case", ["couplings_garbled.spice", "couplings_bad_value.spice", "couplings_no_core.spice"])
def test_unreadable_netlist_fails(case):
    with pytest.raises(couplings.NetlistError):
        couplings.read(CASES / case)


def test_missing_net_fails():
    with pytest.raises(couplings.NetlistError, match="vth"):
        couplings.figures(*couplings.read(CASES / "couplings_no_vth.spice"))


def test_command_reads_the_signoff_netlist():
    done = run(netlist=CASES / "couplings_core.spice")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert {name: float(value) for name, value in printed.items()} == pytest.approx(CORE, rel=1e-5)


@pytest.mark.parametrize("case", ["couplings_garbled.spice", "couplings_no_vth.spice", "absent.spice"])
def test_command_fails_and_prints_no_figure(case):
    done = run(CASES / case)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_command_without_a_netlist_fails():
    done = run()
    assert done.returncode != 0
    assert "=" not in done.stdout
