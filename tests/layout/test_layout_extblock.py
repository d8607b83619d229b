import struct
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "add_extblock.py"

POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def record(kind, data_type, payload=b""):
    if len(payload) % 2:
        payload += b"\0"
    return struct.pack(">HBB", 4 + len(payload), kind, data_type) + payload


def real8(value):
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return struct.pack(">Q", (exponent << 56) | round(value * 2 ** 56))


def bare_resistor_gds(path):
    """One cell holding a 1 um x 2 um PolyRes body and no EXTBlock."""
    date = struct.pack(">12H", *([2000, 1, 1, 0, 0, 0] * 2))
    box = [0, 0, 1000, 0, 1000, 2000, 0, 2000, 0, 0]
    path.write_bytes(b"".join([
        record(0x00, 2, struct.pack(">H", 600)),
        record(0x01, 2, date),
        record(0x02, 6, b"LIB"),
        record(0x03, 5, real8(1e-3) + real8(1e-9)),
        record(0x05, 2, date),
        record(0x06, 6, b"bare_rppd"),
        record(0x08, 0),
        record(0x0D, 2, struct.pack(">h", POLYRES[0])),
        record(0x0E, 2, struct.pack(">h", POLYRES[1])),
        record(0x10, 3, struct.pack(">10i", *box)),
        record(0x11, 0),
        record(0x07, 0),
        record(0x04, 0),
    ]))


def boundary_layers(path):
    data = path.read_bytes()
    layers, layer, offset = set(), None, 0
    while offset < len(data):
        length, kind = struct.unpack(">HB", data[offset:offset + 3])
        payload = data[offset + 4:offset + length]
        if kind == 0x0D:
            layer = struct.unpack(">h", payload[:2])[0]
        elif kind == 0x0E and layer is not None:
            layers.add((layer, struct.unpack(">h", payload[:2])[0]))
        elif kind == 0x11:
            layer = None
        offset += length
    return layers


def add_extblock(*settings):
    command = ["klayout", "-zz", "-r", str(SCRIPT)]
    for setting in settings:
        command += ["-rd", setting]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_add_extblock_missing_input(tmp_path):
    missing = tmp_path / "devtest.gds"
    result = add_extblock(f"gds={missing}")
    assert result.returncode != 0
    assert result.stderr.strip() == f"add_extblock: no such GDS: {missing}"
    assert not missing.exists()


def test_add_extblock_no_input_given():
    result = add_extblock()
    assert result.returncode != 0
    assert result.stderr.strip() == "add_extblock: no input given (-rd gds=FILE)"


def test_add_extblock_marks_bare_body(tmp_path):
    gds = tmp_path / "bare_rppd.gds"
    bare_resistor_gds(gds)
    assert boundary_layers(gds) == {POLYRES}

    result = add_extblock(f"gds={gds}")
    assert result.returncode == 0, result.stderr
    assert boundary_layers(gds) == {POLYRES, EXTBLOCK}
