# EXTBlock (111/0) over every rppd, which Magic's GDS lacks; the kit's deck wants it to enclose
# the resistor's poly by 0.18 um (Rppd.d), as the resistor's pSD (14/0) already does.
# klayout -zz -rd gds=build/layout/bias.gds -r layout/extblock.py
import pya

layout = pya.Layout()
layout.read(gds)
polyres = layout.find_layer(128, 0)
psd = layout.find_layer(14, 0)
extblock = layout.layer(111, 0)

resistors = 0
if polyres is not None:
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        if psd is None or cell.shapes(psd).is_empty():
            raise RuntimeError(f"resistor cell {cell.name} has no pSD to copy")
        cell.shapes(extblock).insert(pya.Region(cell.shapes(psd)).merged())
        resistors += 1

if resistors:
    layout.write(gds)
print(f"extblock: {resistors} resistor cells in {gds}")
