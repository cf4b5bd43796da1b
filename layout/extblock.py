# Magic writes rppd without EXTBlock (111/0): the kit's decks want it over each head, where pSD
# reaches past the SalBlock of the body.
import pya

layout = pya.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    heads = pya.Region(cell.shapes(psd)) - pya.Region(cell.shapes(salblock))
    cell.shapes(extblock).insert(heads)
layout.write(gds)
