# Adds EXTBlock (111/0) over the body of every rppd, which Magic's GDS leaves out. KLayout's
# reader and Magic's own GDS input both need it to see the resistor.
# klayout -zz -r layout/extblock.py -rd source=IN.gds -rd target=OUT.gds
import pya

layout = pya.Layout()
layout.read(source)
salicide_block = layout.find_layer(28, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    if salicide_block is None:
        raise SystemExit("an rppd has no SalBlock to copy")
    for shape in cell.shapes(salicide_block).each():
        cell.shapes(extblock).insert(shape)
        count += 1
if count == 0:
    raise SystemExit("no rppd body found in " + source)
layout.write(target)
print("extblock: %d resistor bodies in %s" % (count, target))
