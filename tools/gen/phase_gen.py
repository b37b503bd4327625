import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import *
s = Sch()
V, G = "vdda", "vssa"
ports = [("clk", "in"), ("sample", "in"), ("park", "in"), ("cmp_en", "in"),
         ("trk_e", "out"), ("trk", "out"), ("trk_b", "out"), ("hold", "out"),
         ("drv_en", "out"), ("park_d", "out"), ("cmp_clk", "out"), ("vdda", "inout"), ("vssa", "inout")]
for i, (nm, d) in enumerate(ports):
    s.port({"in": "ipin", "out": "opin", "inout": "iopin"}[d], nm, -400, -800 + 40 * i)

count = [0]
def name():
    count[0] += 1
    return f"M{count[0]}"

class Place:
    def __init__(self, x, y):
        self.x, self.y = x, y
    def col(self):
        x = self.x
        self.x += 200
        return x

def inv(pl, a, y, wn=0.42, wp=0.84, l=0.15, note=None):
    x = pl.col()
    s.mos(mos("p", name(), x, pl.y, y, a, V, V, wp, l, 1, note=note))
    s.mos(mos("n", name(), x, pl.y + 160, y, a, G, G, wn, l, 1))

def nor(pl, ins, y, wn=0.42, wp=0.84, note=None):
    x = pl.col()
    top = V
    for i, a in enumerate(ins):
        d = y if i == len(ins) - 1 else f"{y}_p{i}"
        s.mos(mos("p", name(), x, pl.y - 140 * (len(ins) - 1 - i), d, a, top, V, wp, 0.15, 1, note=note if i == 0 else None))
        top = d
    for i, a in enumerate(ins):
        s.mos(mos("n", name(), x + 200 * i, pl.y + 160, y, a, G, G, wn, 0.15, 1))
    pl.x += 200 * (len(ins) - 1)

def nand(pl, ins, y, wn=0.84, wp=0.84, note=None):
    x = pl.col()
    for i, a in enumerate(ins):
        s.mos(mos("p", name(), x + 200 * i, pl.y, y, a, V, V, wp, 0.15, 1, note=note if i == 0 else None))
    bottom = y
    for i, a in enumerate(ins):
        src = G if i == len(ins) - 1 else f"{y}_n{i}"
        s.mos(mos("n", name(), x, pl.y + 160 + 140 * i, bottom, a, src, G, wn, 0.15, 1))
        bottom = src
    pl.x += 200 * (len(ins) - 1)

def aoi21(pl, a, b, c, y, note=None):
    # y = not(a b + c)
    x = pl.col()
    m = f"{y}_p"
    s.mos(mos("p", name(), x, pl.y - 140, m, a, V, V, 1.68, 0.15, 1, note=note))
    s.mos(mos("p", name(), x + 200, pl.y - 140, m, b, V, V, 1.68, 0.15, 1))
    s.mos(mos("p", name(), x, pl.y, y, c, m, V, 1.68, 0.15, 1))
    n = f"{y}_n"
    s.mos(mos("n", name(), x, pl.y + 160, y, a, n, G, 0.84, 0.15, 1))
    s.mos(mos("n", name(), x, pl.y + 300, n, b, G, G, 0.84, 0.15, 1))
    s.mos(mos("n", name(), x + 200, pl.y + 160, y, c, G, G, 0.42, 0.15, 1))
    pl.x += 200

def oai21(pl, a, b, c, y, note=None):
    # y = not((a + b) c)
    x = pl.col()
    m = f"{y}_p"
    s.mos(mos("p", name(), x, pl.y - 140, m, a, V, V, 1.68, 0.15, 1, note=note))
    s.mos(mos("p", name(), x, pl.y, y, b, m, V, 1.68, 0.15, 1))
    s.mos(mos("p", name(), x + 200, pl.y, y, c, V, V, 0.84, 0.15, 1))
    n = f"{y}_n"
    s.mos(mos("n", name(), x, pl.y + 160, y, c, n, G, 0.84, 0.15, 1))
    s.mos(mos("n", name(), x, pl.y + 300, n, a, G, G, 0.84, 0.15, 1))
    s.mos(mos("n", name(), x + 200, pl.y + 300, n, b, G, G, 0.84, 0.15, 1))
    pl.x += 200

caps = [0]
def delay(pl, a, y, note=None):
    # slow inverter into a capacitor, then a restoring inverter
    x = pl.col()
    mid = f"{y}_slow"
    s.mos(mos("p", name(), x, pl.y, mid, a, V, V, DWP, DL, 1, note=note))
    s.mos(mos("n", name(), x, pl.y + 160, mid, a, G, G, DWN, DLN, 1))
    caps[0] += 1
    s.cap(f"C{caps[0]}", pl.col(), pl.y + 120, mid, G, DC, DC)
    inv(pl, mid, y)

import os
DL = 1.0
DWN = 0.42
DLN = 2.0
DWP = 1.0
DC = "4"

row = 0
def group(title):
    global row
    y = row * 700
    row += 1
    s.text(title, 0, y - 380)
    return Place(0, y)

pl = group("TOP SWITCH, HELD BY PARK_D ACROSS THE PARK TO TRACK EDGE")
nor(pl, ["sample", "park", "park_d"], "trk_e_b", note="trk_e never dips at s = 0")
inv(pl, "trk_e_b", "trk_e", 1, 2, note="20 fF gate")
delay(pl, "trk_e", "trk_e_d", note="1 ns at ff_hot, also below")

pl = group("DRIVER PARK, AFTER TRK_E RISES AND AFTER DRV_EN FALLS")
oai21(pl, "park", "drv_en_d", "trk_e_d", "park_d_b")
inv(pl, "park_d_b", "park_d_1", 0.42, 0.84)
inv(pl, "park_d_1", "park_d_2", 0.84, 1.68)
inv(pl, "park_d_2", "park_d", 2, 4, note="11 drivers, 100 fF")

pl = group("DRIVER ENABLE, LAST IN AND FIRST OUT OF HOLD")
nor(pl, ["sample", "hold_b_d"], "drv_en_b")
inv(pl, "drv_en_b", "drv_en_1", 0.84, 1.68)
inv(pl, "drv_en_1", "drv_en", 2, 4, note="11 drivers, 100 fF")
delay(pl, "drv_en", "drv_en_d")
inv(pl, "drv_en_d", "drv_en_b_d")

pl = group("HOLD, AFTER DRV_EN FALLS AND AFTER TRK FALLS")
aoi21(pl, "sample", "drv_en_b_d", "trk_d", "hold_1")
inv(pl, "hold_1", "hold_2")
inv(pl, "hold_2", "hold", 0.65, 1.3, note="sampler buffers, 10 fF")
delay(pl, "hold", "hold_d")
inv(pl, "hold_d", "hold_b_d")

pl = group("TRACK, AFTER HOLD FALLS, ENDS AFTER TRK_E FALLS")
inv(pl, "park", "park_b")
nand(pl, ["trk_e_d", "hold_b_d", "park_b"], "trk_n", note="park forces trk low at s = 15")
inv(pl, "trk_n", "trk", 0.65, 1.3, note="sampler buffers, 10 fF")
inv(pl, "trk_n", "trk_n_1", 0.42, 0.84)
inv(pl, "trk_n_1", "trk_b", 0.65, 1.3)
delay(pl, "trk", "trk_d")

pl = group("COMPARATOR CLOCK, EVALUATES IN THE LOW HALF")
inv(pl, "cmp_en", "cmp_en_b")
nor(pl, ["clk", "cmp_en_b"], "cmp_clk_1", note="cmp_en moves only while clk is high")
inv(pl, "cmp_clk_1", "cmp_clk_2", 0.84, 1.68)
inv(pl, "cmp_clk_2", "cmp_clk", 2, 4, note="comparator clock input")

s.text("Generated by tools/gen/phase_gen.py, edit the script and rerun it rather than this file", -400, -720)
s.write("xschem/phase_gen.sch")
symbol("xschem/phase_gen.sym", ports, "phase_gen")
