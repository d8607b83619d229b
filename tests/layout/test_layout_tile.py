import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "tile.tcl"
RCFILE = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def tile(tmp_path, sizes, leaves=ROOT / "layout" / "leaf"):
    gds = tmp_path / "sil_loop_ring.gds"
    # Names only: every case here must stop before a device GDS is read.
    (tmp_path / "devices").mkdir(exist_ok=True)
    (tmp_path / "devices" / "npn13g2_1.gds").write_bytes(b"")
    environment = dict(os.environ, SIZES=str(sizes), MAG=str(leaves), DEVICES=str(tmp_path / "devices"), GDS=str(gds))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE), str(SCRIPT)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return result, gds


def sizes_with(tmp_path, old, new):
    """The committed sizes file with one line changed, so each case differs from the design in one place."""
    text = (ROOT / "sizes" / "sil_vco_ring.tcl").read_text()
    assert text.count(old) == 1
    path = tmp_path / "sizes.tcl"
    path.write_text(text.replace(old, new))
    return path


def assert_refused(result, gds, words):
    assert result.returncode != 0
    lines = [line for line in result.stderr.splitlines() if line.startswith("tile: ")]
    assert len(lines) == 1 and words in lines[0], result.stderr
    assert not gds.exists()


def test_tile_missing_sizes_file(tmp_path):
    result, gds = tile(tmp_path, tmp_path / "none.tcl")
    assert_refused(result, gds, f"no sizes file {tmp_path / 'none.tcl'}")


def test_tile_missing_device_entry(tmp_path):
    sizes = sizes_with(tmp_path, "    QB3 {cell npn13G2 units 2 role {bridge, bottom p}}\n", "")
    result, gds = tile(tmp_path, sizes)
    assert_refused(result, gds, "has no entry for device QB3")


def test_tile_unsupported_nx(tmp_path):
    sizes = sizes_with(tmp_path, "QB1 {cell npn13G2 units 2 role", "QB1 {cell npn13G2 units 2 unit {Nx 5} role")
    result, gds = tile(tmp_path, sizes)
    assert_refused(result, gds, "device QB1: no leaf diode_5 or device npn13g2_5 for Nx 5")


def test_tile_missing_leaf_cell(tmp_path):
    # The leaves without the 16-unit capacitor array, which CX1 needs.
    leaves = tmp_path / "leaf"
    shutil.copytree(ROOT / "layout" / "leaf", leaves)
    (leaves / "cap_16.mag").unlink()
    result, gds = tile(tmp_path, ROOT / "sizes" / "sil_vco_ring.tcl", leaves)
    assert_refused(result, gds, f"no leaf cell {leaves / 'cap_16.mag'}")


def test_tile_unequal_halves(tmp_path):
    # RX2 at 16 segments has a leaf of its own, so only the mirror check can refuse it.
    sizes = sizes_with(tmp_path, "RX2 {cell rppd units 10 ", "RX2 {cell rppd units 16 ")
    result, gds = tile(tmp_path, sizes)
    assert_refused(result, gds, "devices RX1 and RX2 differ in units (10 and 16)")


def test_tile_leaf_count_mismatch(tmp_path):
    # A 16-unit capacitor leaf that holds 15 units must be refused for CX1.
    leaves = tmp_path / "leaf"
    shutil.copytree(ROOT / "layout" / "leaf", leaves)
    text = (leaves / "cap_16.mag").read_text()
    first = text.index("use cmim_unit")
    end = text.index("use ", first + 1)
    (leaves / "cap_16.mag").write_text(text[:first] + text[end:])
    result, gds = tile(tmp_path, ROOT / "sizes" / "sil_vco_ring.tcl", leaves)
    assert_refused(result, gds, "device CX1: leaf cap_16 holds 15 units of cmim_unit, the sizes file asks for 16")
