import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "devices.py"
UNITS = ["npn13g2_1", "npn13g2_2", "npn13g2_3", "npn13g2_4", "rppd_unit", "cmim_unit", "ptap1_unit"]


def kit_environment():
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(environment.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")
    return environment


def devices(out, *settings, environment=None):
    command = ["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"out={out}"]
    for setting in settings:
        command += ["-rd", setting]
    return subprocess.run(command, cwd=ROOT, env=environment or kit_environment(), capture_output=True, text=True)


def assert_refused(result, words, out):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("devices: ") and words in lines[0], lines[0]
    assert not list(Path(out).glob("*.gds"))


def test_devices_unknown_device(tmp_path):
    result = devices(tmp_path, "only=npn13g2_9")
    assert_refused(result, "unknown device npn13g2_9", tmp_path)


def test_devices_unknown_pcell(tmp_path):
    table = tmp_path / "devices.txt"
    table.write_text("npn_unit  npn13G9  Nx=1\n")
    result = devices(tmp_path, f"table={table}")
    assert_refused(result, "unknown PCell npn13G9", tmp_path)


def test_devices_without_pdk_root(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "KLAYOUT_PATH")}
    result = devices(tmp_path, environment=environment)
    assert_refused(result, "PDK_ROOT is not set", tmp_path)


def test_devices_pdk_root_without_kit(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    environment["PDK_ROOT"] = str(tmp_path)
    result = devices(tmp_path, environment=environment)
    assert_refused(result, "kit ihp-sg13g2 not found", tmp_path)


def test_devices_wrong_kit_name(tmp_path):
    result = devices(tmp_path, "kit=nokit")
    assert_refused(result, "kit nokit not found", tmp_path)


def test_devices_one_gds_per_unit(tmp_path):
    result = devices(tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(path.stem for path in tmp_path.glob("*.gds")) == sorted(UNITS)
