import filecmp
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRAWN = {
    "ota.py": ["ota1", "ota2", "bias"],
    "cells.py": ["dac1", "dac2", "capbank1", "capbank2", "retime"],
}


@pytest.mark.parametrize("script", sorted(DRAWN))
def test_committed_schematics_match_their_script(script, tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools" / "schematics" / script), str(tmp_path)], check=True)
    for cell in DRAWN[script]:
        assert filecmp.cmp(tmp_path / f"{cell}.sch", ROOT / "cells" / f"{cell}.sch", shallow=False), cell
