import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CELLS = ["wlr_ota", "hair_cell", "comparator", "alpha_dac", "bias"]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_its_generator_output(cell, tmp_path):
    target = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem" / "gen" / f"{cell}.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()


def test_wrong_net_count_is_refused():
    sys.path.insert(0, str(ROOT / "xschem" / "gen"))
    from place import schematic
    with pytest.raises(ValueError):
        schematic("test", ["a"], [("n", "M1", "d g s", ("1u", "1u"), None)])
