import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "assemble.tcl"


def test_assemble_missing_leaf_cell(tmp_path):
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    environment = dict(os.environ, CELL="devtest", MAG=str(tmp_path), DEVICES=str(tmp_path), GDS=str(tmp_path / "devtest.gds"))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode != 0
    assert f"assemble: no leaf cell {tmp_path / 'devtest.mag'}" in result.stderr
    assert not (tmp_path / "devtest.gds").exists()
