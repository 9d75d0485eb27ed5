import pya

GATPOLY = (5, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Magic writes IHP poly resistors without the tip and halo implant block, and rhigh
# without its n-type implant. Both cover the body and its heads, 0.18 um beyond them.
ADDED = {"rhigh": [NSD, EXTBLOCK], "rppd": [EXTBLOCK]}
MARGIN = 0.18

# klayout -zz -r layout/fix_resistors.py -rd gds=build/gds/core.gds
path = gds
layout = pya.Layout()
layout.read(path)
index = {pair: layout.layer(*pair) for pair in (GATPOLY, NSD, EXTBLOCK, POLYRES)}
grow = int(round(MARGIN / layout.dbu))

fixed = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ADDED:
        continue
    body = pya.Region(cell.shapes(index[POLYRES]))
    if body.is_empty():
        raise SystemExit(f"{path}: {cell.name} has no PolyRes")
    heads = pya.Region(cell.shapes(index[GATPOLY]))
    cover = (body + heads.interacting(body)).merged().sized(grow)
    for pair in ADDED[kind]:
        cell.shapes(index[pair]).insert(cover)
    fixed += 1

layout.write(path)
print(f"{path}: implant and EXTBlock added to {fixed} resistor cells")
