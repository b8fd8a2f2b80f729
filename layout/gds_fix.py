import sys

import klayout.db as db

PSD = (14, 0)
ADDED = [(7, 0), (111, 0)]


# magic writes rhigh without EXTBlock and nSD, so the kit's LVS would not see a resistor;
# both take the outline of the resistor's pSD, as in the kit's own cell
def mark_resistors(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.find_layer(*PSD)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        if psd is None or cell.shapes(psd).is_empty():
            raise SystemExit(f"gds_fix.py: {cell.name} has no pSD")
        for layer, datatype in ADDED:
            cell.shapes(layout.layer(layer, datatype)).insert(cell.shapes(psd))
        count += 1
    layout.write(target)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: gds_fix.py IN.gds OUT.gds")
    mark_resistors(sys.argv[1], sys.argv[2])
