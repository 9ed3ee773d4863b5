# Resistor implant layers
import klayout.db as db

# Magic writes the rhigh body without its nSD and EXTBlock, so both are
# added here over the resistor poly, with the PCell's 0.18 um enclosure.
layout = db.Layout()
layout.read(source)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
enclosure = int(round(0.18 / layout.dbu))

count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    resistor = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
    cover = db.Region(resistor.bbox()).sized(enclosure)
    cell.shapes(nsd).insert(cover)
    cell.shapes(extblock).insert(cover)
    count += 1
    print(f"resistor layers added to {cell.name}")

if count == 0:
    raise SystemExit("no rhigh cell found in " + source)
layout.write(target)
print(f"wrote {target}")
