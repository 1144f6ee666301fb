"""Add EXTBlock (111/0) to a GDS that Magic wrote: Magic writes rppd without it.

As the kit's PCell draws it, EXTBlock covers each rppd, body and contact heads, by 0.18 um: the
GatPoly that touches a resistor body (128/0) grown by 0.18 um, neighbouring segments of one array
merged (EXTB.b, 0.31 um). Drawn in the top cell. Usage: python3 flow/extblock.py FILE.gds (in place).
"""
import sys
import klayout.db as db

path = sys.argv[1]
ly = db.Layout()
ly.read(path)
top = ly.top_cell()
poly = db.Region(top.begin_shapes_rec(ly.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(ly.layer(128, 0)))
res = (poly.interacting(body) + body).merged()
gap = int(round(0.16 / ly.dbu))
blocks = res.sized(int(round(0.18 / ly.dbu))).sized(gap).sized(-gap)
top.shapes(ly.layer(111, 0)).insert(blocks)
ly.write(path)
print(f"extblock: {blocks.count()} EXTBlock shapes over {body.count()} rppd bodies in {path}")
