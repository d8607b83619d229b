import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
AWK = ROOT / "benches" / "study" / "vce_lines.awk"
CASES = ROOT / "tests" / "cases" / "study"


def lines(*files):
    return subprocess.run(["awk", "-f", str(AWK), *map(str, files)], capture_output=True, text=True)


def test_vce_nodes_follow_the_bench():
    # The core's inp is tied to ep in the closed loop, its inner nodes sit under x1.xcore, and the
    # loop's ports are the bench's own nodes.
    result = lines(CASES / "sil_core_ring.spice", CASES / "sil_loop_ring.spice")
    assert result.returncode == 0, result.stderr
    vce = [line for line in result.stdout.splitlines() if line.startswith("let vce")]
    assert vce == [
        "let vce1 = v(x1.xcore.cp)-v(tail)",
        "let vce2 = v(x1.xcore.fcp)-v(ep)",
        "let vce3 = v(outp)-v(otail)",
    ]
    assert result.stdout.splitlines()[0] == "let worst = 0"
    assert 'echo "vce_peak = $&worst at $worst_at of 3 devices"' in result.stdout


def test_vce_lines_refuse_a_netlist_without_devices():
    result = lines(CASES / "no_devices.spice")
    assert result.returncode != 0
    assert "no npn13G2" in result.stderr


def test_study_refuses_an_unknown_corner(tmp_path):
    result = subprocess.run([str(ROOT / "benches" / "study" / "output_trade.sh"), "--one", str(ROOT / "build" / "views"), str(tmp_path),
                             "probe", "nocorner", "0", "-"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown corner nocorner" in result.stderr
