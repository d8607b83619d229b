import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "openloop.sp"
CORE = ROOT / "tests" / "cases" / "three_pole_core.spice"
LOOP = ROOT / "tests" / "cases" / "openloop" / "bridge_loop.spice"
CORE_LINE = ".include ../cells/sil_core_ring.spice"
LOOP_LINE = ".include ../cells/sil_loop_ring.spice"

# what ngspice writes for an error or a failed measure, either of which voids a sign-off run
FAILURE = re.compile(r"(?im)^.*(?:\berror\b|\bfatal\b|failed).*$")


def run(tmp_path, gain=16, poles=(5e9, 5e9, 5e9), bridge=1, common=0, core=CORE, loop=LOOP):
    """The open-loop deck on the stand-in sil_loop_ring: (exit code, log, {figure: value})."""
    deck = BENCH.read_text()
    assert deck.count(CORE_LINE) == 1 and deck.count(LOOP_LINE) == 1
    # signoff defines vdd in a sign-off run, so a standalone run adds it
    parameters = f".param gain={gain} pole1={poles[0]} pole2={poles[1]} pole3={poles[2]} bridge={bridge} common={common}\n.param vdd=3.3"
    deck = deck.replace(CORE_LINE, f".include {core}").replace(LOOP_LINE, f".include {loop}\n{parameters}")
    (tmp_path / "openloop.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice"))
    result = subprocess.run(["ngspice", "-b", "openloop.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)[ \t]*=[ \t]*(\S+)[ \t]*$", result.stdout, re.M)}
    return result.returncode, result.stdout + result.stderr, figures


def probe(tmp_path, **stand_in):
    """Figures of a clean run, which has no error and no failed measure."""
    code, log, figures = run(tmp_path, **stand_in)
    assert code == 0, log[-2000:]
    assert not FAILURE.findall(log), log[-2000:]
    return figures


def void(tmp_path, **stand_in):
    """Figures of a run that must be void, with the failure it shows."""
    code, log, figures = run(tmp_path, **stand_in)
    assert code != 0 or FAILURE.findall(log), log[-2000:]
    assert not {"einj_ratio", "lock_margin", "cm_2f_ratio"} & figures.keys()
    return figures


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


def rectified(bridge):
    """Einj/E of the stand-in bridge: |A sin| has a 2f line of 4A/(3 pi)."""
    return bridge * 4 / (3 * math.pi)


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


def test_openloop_low_gain_ring(tmp_path):
    figures = probe(tmp_path, gain=10)
    assert figures["fcore_ghz"] == pytest.approx(math.sqrt(3) * 5, rel=0.03)
    assert figures["swing_core_mvppd"] == pytest.approx(ring_swing_mvppd(10, 1 / 8), rel=0.05)


# A gain of 10 keeps the limiter soft, so the core's third harmonic moves the rectified line by
# under 0.5%. At a gain of 16 it moves it by 1.1%.
@pytest.mark.parametrize("margin", [1.03, 0.97], ids=["above", "below"])
def test_lock_margin(tmp_path, margin):
    q = 3 * math.sqrt(3) / 8
    bridge = margin * 2 * q / rectified(1)
    figures = probe(tmp_path, gain=10, bridge=bridge, common=0.1)
    assert figures["einj_ratio"] == pytest.approx(rectified(bridge), rel=0.02)
    assert figures["einj_ratio_ring"] == pytest.approx(rectified(bridge), rel=0.02)
    assert figures["lock_margin"] == pytest.approx(margin, rel=0.02)
    assert (figures["lock_margin"] > 1) == (margin > 1)
    # both follower emitters carry 0.1 of the bridge output, so the common mode has twice that
    assert figures["cm_2f_ratio"] == pytest.approx(0.2 * rectified(bridge), rel=0.02)


@pytest.mark.parametrize("bridge, common", [(0.5, 0), (2, 0.3)])
def test_einj_ratio_scales_with_the_bridge(tmp_path, bridge, common):
    figures = probe(tmp_path, gain=10, bridge=bridge, common=common)
    assert figures["einj_ratio"] == pytest.approx(rectified(bridge), rel=0.02)
    assert figures["cm_2f_ratio"] == pytest.approx(2 * common * rectified(bridge), rel=0.02, abs=1e-3)


def test_flat_bridge_is_void(tmp_path):
    figures = void(tmp_path, bridge=0)
    assert figures["fcore_ghz"] == pytest.approx(math.sqrt(3) * 5, rel=0.03), "the ring did not run"


def test_no_crossing_is_void(tmp_path):
    # Two slow poles and a third far out of the sweep never reach 180 degrees.
    figures = void(tmp_path, poles=(5e9, 5e9, 1e15))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(16), abs=0.1), "the deck did not run"
    assert not {"f180_ghz", "q", "fcore_ghz"} & figures.keys()


@pytest.mark.parametrize("gain", [4, 7, 8.5])
def test_unsteady_ring_is_void(tmp_path, gain):
    # Three equal poles need a loop gain above 8, so the rings of 4 and 7 die out after the kick,
    # and the ring of 8.5 still grows by more than 2% between the two windows.
    figures = void(tmp_path, gain=gain)
    assert figures["f180_ghz"] == pytest.approx(math.sqrt(3) * 5, rel=0.01), "the deck did not run"
    assert figures["gain180_db"] == pytest.approx(20 * math.log10(gain / 8), abs=0.1)
    assert not {"fcore_ghz", "swing_core_mvppd", "einj_ratio_ring"} & figures.keys()


@pytest.mark.parametrize("cell", ["core", "loop"])
@pytest.mark.parametrize("text", [None, ".subckt {name} vcc vss\nR1 vcc vss 1k\n.ends {name}\n"], ids=["missing", "garbled"])
def test_bad_cell_is_void(tmp_path, cell, text):
    name = {"core": "sil_core_ring", "loop": "sil_loop_ring"}[cell]
    path = tmp_path / f"{name}.spice"
    if text is not None:
        path.write_text(text.format(name=name))
    void(tmp_path, **{cell: path})
