"""The generated array schematics equal what their generators write now."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["prech", "thresh"]


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_matches_generator(cell, tmp_path):
    committed = os.path.join(ROOT, "xschem", f"lirmac_{cell}.sch")
    script = os.path.join(ROOT, "tools", f"gen_{cell}.py")
    code = (f"import sys, runpy; sys.argv = ['x']; sys.path.insert(0, {os.path.join(ROOT, 'tools')!r});"
            f"m = runpy.run_path({script!r}); m['main']({str(tmp_path / 'out.sch')!r})")
    subprocess.run([sys.executable, "-c", code], check=True)
    with open(committed) as a, open(tmp_path / "out.sch") as b:
        assert a.read() == b.read(), f"xschem/lirmac_{cell}.sch differs from tools/gen_{cell}.py's output"
