# Shorted dummy tests

import subprocess
import sys

from elltune.dummies import quiet

NETLIST = [
    ".subckt cccfa vdd vss y x z w ib ia",
    "X1 p p p2 vss npn13g2 nx=1",
    "X2 vss vss vss vss npn13g2 nx=1",
    "X3 vss vss vss vss sg13_hv_nmos w=1u l=1u",
    "X4 vdd vdd vdd vss npn13g2 nx=1",
    "X5 vss vss vss vss npn13g2 nx=1 selft=0",
    ".ends",
]


def test_only_shorted_npn_change():
    print("quieting a small netlist")
    lines, count = quiet(NETLIST)
    assert count == 1
    assert lines[2] == "X2 vss vss vss vss npn13g2 nx=1 selft=0"
    changed = [i for i, (old, new) in enumerate(zip(NETLIST, lines)) if old != new]
    assert changed == [2]


def test_no_dummy_fails(tmp_path):
    print("running on a netlist without dummies")
    source = tmp_path / "core.spice"
    source.write_text("\n".join(NETLIST[:2] + NETLIST[-1:]) + "\n")
    result = subprocess.run([sys.executable, "-m", "elltune.dummies", str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no shorted npn13G2" in result.stderr


def test_missing_file_fails(tmp_path):
    print("running on a missing netlist")
    result = subprocess.run([sys.executable, "-m", "elltune.dummies", str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
