# Magic writes rppd without EXTBlock (111/0). Add it over each rppd's pSD outline, in the cell that holds the resistor.
import pya

path = globals().get("gds") or "build/layout/fulnar_core.gds"
layout = pya.Layout()
layout.read(path)
polyres, implant, block = (layout.layer(number, 0) for number in (128, 14, 111))
added = 0
for cell in layout.each_cell():
    resistors = pya.Region(cell.shapes(polyres))
    if resistors.is_empty():
        continue
    bare = resistors - pya.Region(cell.shapes(block))
    if bare.is_empty():
        continue
    outline = pya.Region(cell.shapes(implant)).interacting(bare)
    if outline.is_empty():
        raise SystemExit(f"extblock.py: a resistor in {cell.name} has neither EXTBlock nor pSD")
    cell.shapes(block).insert(outline)
    added += 1
layout.write(path)
print(f"extblock.py: EXTBlock added in {added} cells")
