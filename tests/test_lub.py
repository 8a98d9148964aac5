import math
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "lub.py")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

# The script's figure is an upper bound within 0.01 um, rounded up to the next nm.
SLACK = 0.011


def box(x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(0.001))


def write(path, layers, cell="lubtest"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, area in layers.items():
        top.shapes(layout.layer(*layer)).insert(area)
    layout.write(str(path))
    return str(path)


def run(*args):
    done = subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)
    figures = [float(value) for value in re.findall(r"(?m)^lub_um = (\S+)$", done.stdout)]
    return done, figures


def figure(path):
    done, figures = run(path)
    assert done.returncode == 0, done.stderr
    assert len(figures) == 1
    return figures[0]


def tied(tmp_path, nplus, tie, extra=None):
    """A layout with one N+ area and one substrate tie, each a box of Activ, the tie under pSD."""
    layers = {ACTIV: box(*nplus) + box(*tie), PSD: box(*tie)}
    for layer, area in (extra or {}).items():
        layers[layer] = layers.get(layer, db.Region()) + area
    return write(tmp_path / "cell.gds", layers)


# DISTANCE

@pytest.mark.parametrize("far, meets", [(20.9, True), (21.1, False)])
def test_farthest_point_either_side_of_20um(tmp_path, far, meets):
    worst = figure(tied(tmp_path, (2, 0, far, 5), (0, 0, 1, 5)))
    assert far - 1 <= worst <= far - 1 + SLACK
    assert (worst <= 20) == meets


def test_distance_is_euclidean(tmp_path):
    worst = figure(tied(tmp_path, (2, 2, 15, 15), (0, 0, 1, 1)))
    assert 14 * math.sqrt(2) <= worst <= 14 * math.sqrt(2) + SLACK


def test_strip_tied_at_one_end_fails(tmp_path):
    # One Activ strip with pSD over its first micron: the kit's deck passes it, since it reaches
    # the zone around the tie.
    path = write(tmp_path / "strip.gds", {ACTIV: box(0, 0, 31, 2), PSD: box(0, 0, 1, 2)})
    worst = figure(path)
    assert 30 <= worst <= 30 + SLACK
    assert worst > 20


@pytest.mark.parametrize("width, height, expected", [(30, 30, 15), (40, 24, 12)])
def test_ringed_area_is_worst_inside(tmp_path, width, height, expected):
    ring = box(-1, -1, width + 1, height + 1) - box(0, 0, width, height)
    path = write(tmp_path / "ring.gds", {ACTIV: box(-1, -1, width + 1, height + 1), PSD: ring})
    worst = figure(path)
    assert expected <= worst <= expected + SLACK


def test_worst_point_between_ring_and_island(tmp_path):
    # A tie island at 5 to 7 um in a 30 um ringed square moves the worst point along the diagonal
    # to where the ring and the island are equally far: 23 (2 - sqrt 2) um.
    ties = box(-1, -1, 31, 31) - box(0, 0, 30, 30) + box(5, 5, 7, 7)
    path = write(tmp_path / "island.gds", {ACTIV: box(-1, -1, 31, 31), PSD: ties})
    done, figures = run(path)
    assert done.returncode == 0, done.stderr
    expected = 23 * (2 - math.sqrt(2))
    assert expected <= figures[0] <= expected + SLACK
    x, y = map(float, re.search(r"near \((\S+), (\S+)\)", done.stdout).groups())
    assert math.hypot(x - (30 - expected), y - (30 - expected)) < 0.02


# WELLS

def test_nplus_in_nwell_is_not_counted(tmp_path):
    well = {ACTIV: box(60, 0, 90, 10), NWELL: box(55, -5, 95, 15)}
    worst = figure(tied(tmp_path, (2, 0, 10, 5), (0, 0, 1, 5), well))
    assert 9 <= worst <= 9 + SLACK


def test_pplus_in_nwell_is_not_a_tie(tmp_path):
    well = {ACTIV: box(32, 0, 33, 2), PSD: box(32, 0, 33, 2), NWELL: box(31, -1, 34, 3)}
    worst = figure(tied(tmp_path, (0, 0, 30, 2), (-2, 0, -1, 2), well))
    assert 31 <= worst <= 31 + SLACK


def test_one_figure_per_cell(tmp_path):
    near = tied(tmp_path, (2, 0, 6, 5), (0, 0, 1, 5))
    far = write(tmp_path / "far.gds", {ACTIV: box(0, 0, 31, 2), PSD: box(0, 0, 1, 2)}, "far")
    done, figures = run(near, far)
    assert done.returncode == 0, done.stderr
    assert len(figures) == 2
    assert 5 <= figures[0] <= 5 + SLACK and 30 <= figures[1] <= 30 + SLACK


# REFUSALS

def refused(*args):
    done, figures = run(*args)
    assert done.returncode != 0
    assert done.stderr.strip()
    assert not figures
    return done.stderr


def test_missing_file_fails(tmp_path):
    assert "no such file" in refused(tmp_path / "absent.gds")


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_bytes(b"not a layout\n" * 8)
    refused(path)


def test_no_tie_fails(tmp_path):
    path = write(tmp_path / "cell.gds", {ACTIV: box(0, 0, 5, 5)})
    assert "no substrate tie" in refused(path)


def test_no_nplus_fails(tmp_path):
    path = write(tmp_path / "cell.gds", {ACTIV: box(0, 0, 1, 5), PSD: box(0, 0, 1, 5)})
    assert "no N+ area" in refused(path)


def test_nplus_only_in_nwell_fails(tmp_path):
    path = write(tmp_path / "cell.gds", {ACTIV: box(0, 0, 1, 5) + box(10, 0, 15, 5), PSD: box(0, 0, 1, 5),
                                         NWELL: box(9, -1, 16, 6)})
    assert "no N+ area" in refused(path)


def test_no_top_cell_fails(tmp_path):
    layout = db.Layout()
    path = str(tmp_path / "empty.gds")
    layout.write(path)
    refused(path)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*ACTIV)).insert(box(0, 0, 5, 5))
    path = str(tmp_path / "two.gds")
    layout.write(path)
    assert "exactly one top cell" in refused(path)


def test_netlist_must_hold_the_same_cells(tmp_path):
    path = tied(tmp_path, (2, 0, 6, 5), (0, 0, 1, 5))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lubtest A VSS\n.ends\n")
    done, figures = run("--netlist", netlist, path)
    assert done.returncode == 0 and len(figures) == 1
    netlist.write_text(".subckt lubtest A VSS\n.ends\n.subckt other A VSS\n.ends\n")
    refused("--netlist", netlist, path)
