import os
import sys

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


def fail(message):
    sys.stderr.write(f"devices: {message}\n")
    sys.exit(1)


def setting(name, default):
    return str(globals().get(name, default))


def kit_folder(kit):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        fail("PDK_ROOT is not set")
    folder = os.path.join(root, kit)
    if not os.path.isdir(os.path.join(folder, "libs.tech", "klayout")):
        fail(f"kit {kit} not found under PDK_ROOT ({folder})")
    return folder


def load_library(folder):
    library = pya.Library.library_by_name(LIBRARY)
    if library is not None:
        return library

    # Without KLAYOUT_PATH the kit's autorun macro never ran, so import its PCell library here.
    python = os.path.join(folder, "libs.tech", "klayout", "python")
    sys.path.append(python)
    sys.path.append(os.path.join(python, "pycell4klayout-api", "source", "python"))
    try:
        import sg13g2_pycell_lib  # noqa: F401
    except Exception as error:
        fail(f"cannot load the kit's PCell library: {error}")
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        fail(f"library {LIBRARY} not registered by the kit")
    return library


def read_table(path):
    devices = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail(f"cannot read device table {path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) < 2:
            fail(f"{path}:{number}: expected a name and a PCell")
        parameters = {}
        for word in words[2:]:
            key, equals, value = word.partition("=")
            if not equals or not key:
                fail(f"{path}:{number}: parameter {word} is not name=value")
            parameters[key] = value
        if any(words[0] == known for known, _, _ in devices):
            fail(f"{path}:{number}: device {words[0]} is listed twice")
        devices.append((words[0], words[1], parameters))
    return devices


def check(library, name, pcell, parameters):
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        fail(f"unknown PCell {pcell} for device {name} in library {LIBRARY}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    for key in parameters:
        if key not in known:
            fail(f"device {name}: PCell {pcell} has no parameter {key}")


def build(name, pcell, parameters, out):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    top = layout.create_cell(name)
    device = layout.create_cell(pcell, LIBRARY, parameters)
    if device is None:
        fail(f"PCell {pcell} refused the parameters of {name}")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))

    # One flat cell per device, so Magic sees a single read-only cell of the unit's name.
    top.flatten(True)
    layout.cleanup()

    # A PCell that raises prints its traceback and leaves an empty cell, and KLayout carries on.
    if top.bbox().empty():
        fail(f"PCell {pcell} drew nothing for device {name}")

    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    path = os.path.join(out, f"{name}.gds")
    layout.write(path, options)
    box = top.dbbox()
    print(f"{name}: {pcell} {box.width():.3f} x {box.height():.3f} um -> {path}")


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    out = setting("out", "build/devices")
    kit = setting("kit", "ihp-sg13g2")
    table = setting("table", os.path.join(here, "devices.txt"))
    wanted = setting("only", "").split(",") if setting("only", "") else []

    folder = kit_folder(kit)
    devices = read_table(table)
    names = [name for name, _, _ in devices]
    for name in wanted:
        if name not in names:
            fail(f"unknown device {name}; the table has {' '.join(names)}")

    chosen = [device for device in devices if not wanted or device[0] in wanted]
    library = load_library(folder)
    for device in chosen:
        check(library, *device)

    os.makedirs(out, exist_ok=True)
    for device in chosen:
        build(*device, out)


main()
