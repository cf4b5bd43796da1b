# Magic writes rppd without EXTBlock (111/0), which the kit's decks need over the resistor (body and
# heads) to see it as a device: it is drawn here over the pSD of every rppd cell.
import pya

layout = pya.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    cell.shapes(extblock).insert(pya.Region(cell.shapes(psd)))
layout.write(gds)
