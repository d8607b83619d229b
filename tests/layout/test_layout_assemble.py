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


def test_assemble_unknown_child(tmp_path):
    # A leaf that places a cell held neither by a device GDS nor by a .mag must not come out as a GDS.
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    devices = tmp_path / "devices"
    devices.mkdir()
    (devices / "ptap1_unit.gds").write_bytes(b"")
    leaf = tmp_path / "outer.mag"
    leaf.write_text("magic\ntech ihp-sg13g2\ntimestamp 0\nuse inner inner_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n<< end >>\n")
    environment = dict(os.environ, CELL="outer", MAG=str(tmp_path), DEVICES=str(devices), GDS=str(tmp_path / "outer.gds"))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode != 0
    assert "outer places inner, which neither a device GDS" in result.stderr
    assert not (tmp_path / "outer.gds").exists()
