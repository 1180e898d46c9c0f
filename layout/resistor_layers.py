# Run by klayout -b with -rd gds=FILE; rewrites FILE in place.
import pya

layout = pya.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)

# Magic leaves EXTBlock off rppd and rhigh and nSD off rhigh. The kit's own cells
# draw both over exactly the pSD of the resistor, so copy that.
for cell in layout.each_cell():
    if cell.name.startswith(("rhigh", "rppd")):
        region = pya.Region(cell.shapes(psd))
        cell.shapes(extblock).insert(region)
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(region)

layout.write(gds)
