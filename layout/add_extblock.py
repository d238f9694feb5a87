# Magic writes the rppd without its EXTBlock, which the kit's DRC deck and LVS need to see the
# resistor, so each drawn resistor gets EXTBlock over its own pSD. Run as klayout -zz -r with
# -rd source=GDS -rd target=GDS.
import pya

PSD = (14, 0)
EXTBLOCK = (111, 0)

layout = pya.Layout()
layout.read(source)
psd = layout.layer(*PSD)
extblock = layout.layer(*EXTBLOCK)

resistors = [cell for cell in layout.each_cell() if cell.name.endswith("_resistor")]
if not resistors:
    raise SystemExit(f"{source}: no resistor cell")
for cell in resistors:
    cell.shapes(extblock).insert(pya.Region(cell.begin_shapes_rec(psd)).merged())

layout.write(target)
