# helper to emit xschem schematics from a device list
NF = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PF = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
OUT = {"D": (0, -20), "G": (-20, 0), "S": (0, 20), "B": (20, 0)}
STUB = {"D": (0, -1), "S": (0, 1), "G": (-1, 0), "B": (1, 0)}

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

def mos(kind, name, x, y, d, g, s, b, W, L, nf=1, model=None, note=None):
    return dict(kind=kind, name=name, x=x, y=y, pins=dict(D=d, G=g, S=s, B=b),
                W=W, L=L, nf=nf, model=model, note=note)

class Sch:
    def __init__(self):
        self.lines = []
        self.n = 0
    def lab(self, x, y, net, rot=0, flip=0):
        self.n += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} {flip} {{name=l{self.n} sig_type=std_logic lab={net}}}")
    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
    def text(self, s, x, y, size=0.3):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")
    def port(self, kind, net, x, y):
        self.n += 1
        rot = "0 0" if kind != "opin" else "0 0"
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} {rot} {{name=p{self.n} lab={net}}}")
    def mos(self, m):
        p = m["kind"]
        model = m["model"] or ("nfet_01v8" if p == "n" else "pfet_01v8")
        sym = model
        pins = NF if p == "n" else PF
        x, y = m["x"], m["y"]
        attrs = (f"name={m['name']}\nL={m['L']}\nW={m['W']}\nnf={m['nf']}\nmult=1\n"
                 "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
                 "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                 "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
                 "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                 "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
                 f"sa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n")
        self.lines.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{{attrs}}}")
        for pin, (dx, dy) in pins.items():
            net = m["pins"][pin]
            sx, sy = STUB[pin]
            if pin in ("D", "S"):
                sy = -1 if dy < 0 else 1
            x1, y1 = x + dx, y + dy
            x2, y2 = x1 + 20 * sx, y1 + 20 * sy
            self.wire(x1, y1, x2, y2, net)
            self.lab(x2, y2, net, 0, 0 if pin == "G" else 1)
        if m["note"]:
            self.text(m["note"], x + 50, y + 20, 0.2)
    def cap(self, name, x, y, top, bot, W, L, note=None):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}")
        self.wire(x, y - 30, x, y - 50, top); self.lab(x, y - 50, top, 0, 1)
        self.wire(x, y + 30, x, y + 50, bot); self.lab(x, y + 50, bot, 0, 1)
        if note: self.text(note, x + 20, y, 0.2)
    def write(self, path):
        open(path, "w").write(HEAD + "\n".join(self.lines) + "\n")

def symbol(path, ports, title):
    # ports: list of (name, dir); inputs left, outputs right, supplies top/bottom
    left = [p for p in ports if p[1] == "in"]
    right = [p for p in ports if p[1] == "out"]
    sup = [p for p in ports if p[1] == "inout"]
    n = max(len(left), len(right))
    h = 20 * n + 20
    top, bot = -h // 2 - (h // 2) % 10, None
    y0 = -((n - 1) * 20) // 2
    y0 -= y0 % 10
    bot = y0 + (n - 1) * 20 + 20
    top = y0 - 20
    L = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
         "V {}", "S {}", "E {}"]
    L.append(f"P 4 5 -80 {top} 80 {top} 80 {bot} -80 {bot} -80 {top} {{}}")
    lp = {p[0]: None for p in ports}
    for i, (nm, d) in enumerate(left):
        yy = y0 + 20 * i
        lp[nm] = f"L 7 -100 {yy} -80 {yy} {{}}\nB 5 -102.5 {yy-2.5} -97.5 {yy+2.5} {{name={nm} dir=in}}\nT {{{nm}}} -75 {yy-6} 0 0 0.2 0.2 {{}}"
    for i, (nm, d) in enumerate(right):
        yy = y0 + 20 * i
        lp[nm] = f"L 7 80 {yy} 100 {yy} {{}}\nB 5 97.5 {yy-2.5} 102.5 {yy+2.5} {{name={nm} dir=out}}\nT {{{nm}}} 75 {yy-6} 0 1 0.2 0.2 {{}}"
    for i, (nm, d) in enumerate(sup):
        if i == 0:
            yy = top
            lp[nm] = f"L 7 0 {yy-20} 0 {yy} {{}}\nB 5 -2.5 {yy-22.5} 2.5 {yy-17.5} {{name={nm} dir=inout}}\nT {{{nm}}} 5 {yy+2} 0 0 0.2 0.2 {{}}"
        else:
            yy = bot
            lp[nm] = f"L 7 0 {yy} 0 {yy+20} {{}}\nB 5 -2.5 {yy+17.5} 2.5 {yy+22.5} {{name={nm} dir=inout}}\nT {{{nm}}} 5 {yy-16} 0 0 0.2 0.2 {{}}"
    for nm, d in ports:
        L.append(lp[nm])
    L.append(f"T {{{title}}} -70 {bot+5} 0 0 0.25 0.25 {{}}")
    L.append(f"T {{@name}} -70 {top-25} 0 0 0.25 0.25 {{}}")
    open(path, "w").write("\n".join(L) + "\n")
