import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "openloop.sp"
STAND_IN = ROOT / "tests" / "cases" / "three_pole_core.spice"


def probe(tmp_path, gain=16, poles=(5e9, 5e9, 5e9), core=STAND_IN):
    """The open-loop deck run on the three-pole stand-in: {figure: value}. A run with an error or a failed measure fails."""
    # signoff defines vdd in a sign-off run, so a standalone run adds it
    stand_in = f".include {core}\n.param gain={gain} pole1={poles[0]} pole2={poles[1]} pole3={poles[2]}\n.param vdd=3.3"
    deck = BENCH.read_text().replace(".include ../cells/sil_core.spice", stand_in)
    assert deck.count(str(core)) == 1
    (tmp_path / "openloop.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice"))
    result = subprocess.run(["ngspice", "-b", "openloop.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert not re.findall(r"(?im)^.*(?:\berror\b|\bfatal\b|failed).*$", log), log[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)[ \t]*=[ \t]*(\S+)[ \t]*$", result.stdout, re.M)}


def three_pole(gain, poles):
    """Hand figures: 180 degree frequency, loop gain there in dB, and Q = (w0/2)|dphi/dw|."""
    phase = lambda f: sum(math.atan(f / pole) for pole in poles)
    low, high = 1e6, 1e13
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if phase(middle) < math.pi else (low, middle)
    f180 = math.sqrt(low * high)
    loop = gain / math.prod(math.sqrt(1 + (f180 / pole) ** 2) for pole in poles)
    slope = sum((1 / pole) / (1 + (f180 / pole) ** 2) for pole in poles)
    return f180, 20 * math.log10(loop), f180 / 2 * slope


def ring_swing_mvppd(gain, attenuation, limit=0.2):
    """Describing-function amplitude of the stand-in ring: the limiter's fundamental, seen through the poles, equals its input."""
    def fundamental(amplitude, steps=2000):
        angles = [2 * math.pi * k / steps for k in range(steps)]
        return 2 / steps * sum(limit * math.tanh(gain * amplitude * math.sin(a) / limit) * math.sin(a) for a in angles)

    low, high = 1e-6, limit
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if fundamental(middle) * attenuation > middle else (low, middle)
    return 2e3 * low


def test_openloop_equal_poles(tmp_path):
    figures = probe(tmp_path)
    assert figures["q"] == pytest.approx(3 * math.sqrt(3) / 8, rel=0.02)
    assert figures["f180_ghz"] == pytest.approx(math.sqrt(3) * 5, rel=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(16), abs=0.1)
    assert figures["gain180_db"] == pytest.approx(20 * math.log10(2), abs=0.1)
    # A limiter only lowers the gain, so the ring runs near the 180 degree frequency.
    assert figures["fcore_ghz"] == pytest.approx(math.sqrt(3) * 5, rel=0.03)
    # Three equal poles pass an eighth of the limiter's fundamental at that frequency.
    assert figures["swing_core_mvppd"] == pytest.approx(ring_swing_mvppd(16, 1 / 8), rel=0.05)


@pytest.mark.parametrize("poles", [(3e9, 5e9, 12e9), (12e9, 5e9, 3e9)])
def test_openloop_unequal_poles(tmp_path, poles):
    figures = probe(tmp_path, poles=poles)
    f180, loop_db, q = three_pole(16, poles)
    assert figures["f180_ghz"] == pytest.approx(f180 / 1e9, rel=0.01)
    assert figures["gain180_db"] == pytest.approx(loop_db, abs=0.1)
    assert figures["q"] == pytest.approx(q, rel=0.02)
    assert figures["fcore_ghz"] == pytest.approx(f180 / 1e9, rel=0.03)
    assert figures["swing_core_mvppd"] == pytest.approx(ring_swing_mvppd(16, 10 ** (loop_db / 20) / 16), rel=0.05)


def test_openloop_no_crossing_prints_no_frequency(tmp_path):
    # Two slow poles and a third far out of the sweep never reach 180 degrees.
    figures = probe(tmp_path, poles=(5e9, 5e9, 1e15))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(16), abs=0.1), "the deck did not run"
    assert "f180_ghz" not in figures and "q" not in figures


@pytest.mark.parametrize("gain", [4, 7])
def test_openloop_dead_ring_prints_no_ring_figures(tmp_path, gain):
    # Three equal poles need a loop gain above 8, so these rings die out after the kick.
    figures = probe(tmp_path, gain=gain)
    assert figures["f180_ghz"] == pytest.approx(math.sqrt(3) * 5, rel=0.01), "the deck did not run"
    assert figures["gain180_db"] == pytest.approx(20 * math.log10(gain / 8), abs=0.1)
    assert "fcore_ghz" not in figures and "swing_core_mvppd" not in figures


def test_openloop_unsettled_ring_prints_no_ring_figures(tmp_path):
    # Just above the start-up limit the swing still falls by more than 4% between the two windows.
    figures = probe(tmp_path, gain=9)
    assert figures["f180_ghz"] == pytest.approx(math.sqrt(3) * 5, rel=0.01), "the deck did not run"
    assert "fcore_ghz" not in figures and "swing_core_mvppd" not in figures


def test_openloop_low_gain_ring(tmp_path):
    figures = probe(tmp_path, gain=10)
    assert figures["fcore_ghz"] == pytest.approx(math.sqrt(3) * 5, rel=0.03)
    assert figures["swing_core_mvppd"] == pytest.approx(ring_swing_mvppd(10, 1 / 8), rel=0.05)


@pytest.mark.parametrize("text", [None, ".subckt sil_core vcc vss\nR1 vcc vss 1k\n.ends sil_core\n"], ids=["missing", "garbled"])
def test_openloop_bad_core_fails(tmp_path, text):
    core = tmp_path / "core.spice"
    if text is not None:
        core.write_text(text)
    with pytest.raises(AssertionError):
        probe(tmp_path, core=core)
