# Layout rule script tests

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# A substrate tie, an N+ area 5 um from it and a Metal1 pad give every drawing the layers that the script
# needs, and pass unless a test adds to them
BASE = [(ACTIV, 0, 0, 2, 2), (PSD, -0.2, -0.2, 2.2, 2.2), (METAL1, 0.5, 0.5, 1.5, 1.5), (ACTIV, 7, 0, 8, 1)]

DRAW = """
import json, sys
import klayout.db as db
spec = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for (layer, datatype), x0, y0, x1, y1 in spec["boxes"]:
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x0, y0, x1, y1))
layout.write(spec["path"])
"""


@pytest.fixture(scope="module")
def python():
    # CI's python3 may lack klayout, which the kit's flow installs under PYTHON_EXE
    for candidate in (os.environ.get("PYTHON_EXE"), sys.executable):
        if not candidate:
            continue
        try:
            found = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True).returncode == 0
        except OSError:
            found = False
        if found:
            return candidate
    pytest.fail("no Python with the klayout module: neither PYTHON_EXE nor python3 can import klayout.db")


def draw(python, path, boxes):
    spec = {"path": str(path), "boxes": BASE + boxes}
    subprocess.run([python, "-c", DRAW], input=json.dumps(spec), text=True, check=True)
    return path


def check(python, path):
    run = subprocess.run([python, str(SCRIPT), str(path)], capture_output=True, text=True)
    print(run.stdout + run.stderr)
    return run.returncode, run.stdout + run.stderr


def violations(output):
    return [line for line in output.splitlines() if line.startswith("VIOLATION")]


def test_base_passes(python, tmp_path):
    print("checking the drawing every test starts from")
    code, output = check(python, draw(python, tmp_path / "base.gds", []))
    assert code == 0
    assert "rules: PASS" in output


@pytest.mark.parametrize("distance, fails", [(15, False), (25, True)])
@pytest.mark.parametrize("side", [1, -1])
def test_latchup_reach(python, tmp_path, distance, fails, side):
    print(f"placing an N+ area {distance} um {'right' if side > 0 else 'left'} of the tie")
    x = 2 + distance if side > 0 else -distance - 1
    code, output = check(python, draw(python, tmp_path / "lu.gds", [(ACTIV, x, 0, x + 1, 1)]))
    if fails:
        assert code == 1
        assert len(violations(output)) == 1
        assert f"LU.b: N+ active ({x:.3f}, 0.000; {x + 1:.3f}, 1.000)" in output
    else:
        assert code == 0


def test_latchup_ignores_p_active_and_wells(python, tmp_path):
    print("placing P+, NWell and nSD.block active 40 um from the tie")
    boxes = [(ACTIV, 42, 0, 43, 1), (PSD, 41.8, -0.2, 43.2, 1.2),
             (ACTIV, 42, 10, 43, 11), (NWELL, 41, 9, 44, 12),
             (ACTIV, 42, 20, 43, 21), (NSD_BLOCK, 41.8, 19.8, 43.2, 21.2)]
    code, output = check(python, draw(python, tmp_path / "lu.gds", boxes))
    assert code == 0


def test_latchup_flags_only_the_far_part(python, tmp_path):
    print("drawing an N+ strip from 10 to 30 um beside the tie")
    code, output = check(python, draw(python, tmp_path / "lu.gds", [(ACTIV, 12, 0, 32, 1)]))
    assert code == 1
    assert "LU.b: N+ active (22.000, 0.000; 32.000, 1.000)" in output


def metal_pair(layer, width, length, space, run, side):
    wide = (layer, 100, 0, 100 + width, length)
    if side > 0:
        return [wide, (layer, 100 + width + space, 1, 100 + width + space + 0.2, 1 + run)]
    return [wide, (layer, 100 - space - 0.2, 1, 100 - space, 1 + run)]


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.e"), (METAL3, "M3.e")])
@pytest.mark.parametrize("space, run, fails", [(0.20, 2, True), (0.25, 2, False), (0.20, 0.8, False),
                                               (0.20, 1.0, False)])
@pytest.mark.parametrize("side", [1, -1])
def test_wide_line_space(python, tmp_path, layer, rule, space, run, fails, side):
    print(f"placing a line {space} um {'right' if side > 0 else 'left'} of a 0.5 um line over {run} um")
    boxes = metal_pair(layer, 0.5, 5, space, run, side)
    code, output = check(python, draw(python, tmp_path / "metal.gds", boxes))
    if fails:
        assert code == 1
        assert len(violations(output)) == 1
        assert f"{rule}: " in violations(output)[0]
        limit = 0.22 if layer == METAL1 else 0.24
        left = 100.5 if side > 0 else 99.8
        assert f"space 0.200 um, below {limit:g} um, at ({left:.3f}, 1.000; {left + 0.2:.3f}, 3.000)" in output
    else:
        assert code == 0


@pytest.mark.parametrize("layer", [METAL1, METAL3])
def test_narrow_lines_are_not_wide(python, tmp_path, layer):
    print("placing two 0.3 um lines 0.2 um apart over 5 um")
    boxes = [(layer, 100, 0, 100.3, 5), (layer, 100.5, 0, 100.8, 5)]
    code, output = check(python, draw(python, tmp_path / "metal.gds", boxes))
    assert code == 0


def test_narrowing_line_passes(python, tmp_path):
    print("drawing a 0.5 um line that goes on 0.2 um wide")
    boxes = [(METAL1, 100, 0, 100.5, 5), (METAL1, 100, 5, 100.2, 10)]
    code, output = check(python, draw(python, tmp_path / "metal.gds", boxes))
    assert code == 0


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METAL3, "M3.f")])
@pytest.mark.parametrize("space, run, fails", [(0.5, 12, True), (0.6, 12, False), (0.5, 9, False)])
def test_very_wide_line_space(python, tmp_path, layer, rule, space, run, fails):
    print(f"placing a line {space} um from a 12 um line over {run} um")
    boxes = metal_pair(layer, 12, 20, space, run, 1)
    code, output = check(python, draw(python, tmp_path / "metal.gds", boxes))
    if fails:
        assert code == 1
        assert [line.split(":")[0] for line in violations(output)] == [f"VIOLATION {rule}"]
    else:
        assert code == 0


@pytest.mark.parametrize("space, fails", [(4, True), (5, False)])
def test_topmetal2_space(python, tmp_path, space, fails):
    print(f"placing a TopMetal2 line {space} um from a 6 um line over 55 um")
    boxes = [(TOPMETAL2, 100, 0, 106, 60), (TOPMETAL2, 106 + space, 2, 108 + space, 57)]
    code, output = check(python, draw(python, tmp_path / "metal.gds", boxes))
    assert code == (1 if fails else 0)
    if fails:
        assert "TM2.bR: TopMetal2 space 4.000 um" in output


def test_missing_file_fails(python, tmp_path):
    print("checking a file that does not exist")
    code, output = check(python, tmp_path / "none.gds")
    assert code == 2
    assert "none.gds: no such file" in output


@pytest.mark.parametrize("garbling", ["text", "truncated", "empty"])
def test_garbled_file_fails(python, tmp_path, garbling):
    print(f"checking a {garbling} file")
    path = tmp_path / "garbled.gds"
    if garbling == "text":
        path.write_text("not a layout\n")
    elif garbling == "truncated":
        whole = draw(python, tmp_path / "whole.gds", []).read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    else:
        path.write_bytes(b"")
    code, output = check(python, path)
    assert code == 2
    assert "cannot read the layout" in output


def test_empty_needed_layer_fails(python, tmp_path):
    print("checking a layout without Activ")
    spec = {"path": str(tmp_path / "bare.gds"), "boxes": [(METAL1, 0, 0, 1, 1), (PSD, 0, 0, 1, 1)]}
    subprocess.run([python, "-c", DRAW], input=json.dumps(spec), text=True, check=True)
    code, output = check(python, tmp_path / "bare.gds")
    assert code == 2
    assert "layer Activ (1/0) has no shapes" in output
