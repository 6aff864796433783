import pya

layout = pya.Layout()
layout.read(source)
salicide_block = layout.find_layer(28, 0)
extblock = layout.layer(111, 0)

# Magic writes rppd without EXTBlock, and Magic's own GDS input needs it to see the resistor.
# It covers the same body as the resistor's SalBlock.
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
