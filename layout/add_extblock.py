import os
import sys

import pya

POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# The PCell's EXTBlock overhangs the body by 0.2 um at the sides.
MARGIN_UM = 0.2


def fail(message):
    sys.stderr.write(f"add_extblock: {message}\n")
    sys.exit(1)


def main():
    source = str(globals().get("gds", ""))
    if not source:
        fail("no input given (-rd gds=FILE)")
    if not os.path.isfile(source):
        fail(f"no such GDS: {source}")
    target = str(globals().get("out", source))

    layout = pya.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        fail(f"cannot read {source}: {str(error).splitlines()[0]}")
    if len(layout.top_cells()) != 1:
        fail(f"{source} has {len(layout.top_cells())} top cells, expected one")
    top = layout.top_cell()

    # bare resistor bodies
    # Magic drops EXTBlock from the rppd and rhigh it draws itself, and without it a resistor is no device.
    body = pya.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    marker = layout.layer(*EXTBLOCK)
    covered = pya.Region(top.begin_shapes_rec(marker))
    bare = body.interacting(body - covered)

    if bare.is_empty() and target == source:
        print(f"add_extblock: {top.name}: every resistor body has EXTBlock, {source} left as it is")
        return
    top.shapes(marker).insert(bare.sized(round(MARGIN_UM / layout.dbu)))
    layout.write(target)
    print(f"add_extblock: {top.name}: EXTBlock added over {bare.count()} resistor body or bodies -> {target}")


main()
