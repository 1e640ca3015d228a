"""Kit rules of the drawn core that the sign-off's DRC deck on this machine does not hold.

licon.15: npc encloses every poly licon by at least 0.1 um. The KLayout deck of the kit
here checks only licon.6 (0.045 um, inside the core area), so this check stands in.
"""
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
NPC_ENCLOSURE_NM = 100
LAYERS = {"poly": (66, 20), "licon": (66, 44), "npc": (95, 20)}


def build(tmp_path, patch=None):
    """The core's GDS from a copy of the layout script, with a planted patch if given."""
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "pa_core.py", tmp_path / "layout")
    if patch:
        subprocess.run(["git", "apply", str(ROOT / patch)], cwd=tmp_path, check=True)
    gds = tmp_path / "pa_core.gds"
    subprocess.run([sys.executable, "layout/pa_core.py", str(gds)], cwd=tmp_path, check=True,
                   capture_output=True)
    return gds


def npc_misses(gds):
    """Poly licons enclosed by npc by less than 0.1 um, or not inside npc at all."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            raise ValueError(f"{gds} has no {name} layer {layer}/{datatype}")
        found[name] = db.Region(top.begin_shapes_rec(index)).merged()
    poly_licon = found["licon"] & found["poly"]
    if poly_licon.is_empty():
        raise ValueError(f"{gds} has no licon on poly")
    short = found["npc"].enclosing_check(poly_licon, NPC_ENCLOSURE_NM)
    return short.count() + (poly_licon - found["npc"]).count()


def test_core_npc_encloses_poly_licons(tmp_path):
    assert npc_misses(build(tmp_path)) == 0


def test_planted_short_npc_is_found(tmp_path):
    assert npc_misses(build(tmp_path, "tests/faults/npc_enclosure.patch")) > 0


def test_missing_layer_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("pa_core")
    cell.shapes(layout.layer(66, 20)).insert(db.Box(0, 0, 1000, 1000))
    gds = tmp_path / "no_npc.gds"
    layout.write(str(gds))
    with pytest.raises(ValueError):
        npc_misses(gds)


def test_licon_outside_npc_is_a_miss(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("pa_core")
    cell.shapes(layout.layer(66, 20)).insert(db.Box(0, 0, 5000, 1000))
    for x in (300, 3300):
        cell.shapes(layout.layer(66, 44)).insert(db.Box(x, 400, x + 170, 570))
    # the first licon has 0.1 um of npc round it, the second none
    cell.shapes(layout.layer(95, 20)).insert(db.Box(200, 300, 570, 670))
    gds = tmp_path / "half.gds"
    layout.write(str(gds))
    assert npc_misses(gds) == 1
