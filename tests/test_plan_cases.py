import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_tune_sense():
    # Frequency must rise with vctrl: the tuning bench prints its smallest signed step and a row holds it above zero.
    config = tomllib.loads((ROOT / "signoff" / "sil_vco.toml").read_text())
    rows = [row for row in config.get("spec", []) if row.get("figure") == "tune.min_step_ghz"]
    assert rows, "no [[spec]] row on tune.min_step_ghz"
    assert all(row.get("min", 0) > 0 and "corners" not in row and not row.get("stretch") for row in rows)
    bench = ROOT / "benches" / "tune.sp"
    assert bench.is_file(), "no tuning bench"
    assert re.search(r"min_step_ghz\s*=", bench.read_text())
