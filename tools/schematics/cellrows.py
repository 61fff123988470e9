import os
import sys

SC = {  # stdcell pins relative to origin
    "inv_1": {"A": (-40, 0), "Y": (40, 0)},
    "inv_2": {"A": (-40, 0), "Y": (40, 0)},
    "buf_2": {"A": (-40, 0), "X": (40, 0)},
    "nand2_1": {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)},
    "nor2_1": {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)},
    "nor3_1": {"A": (-60, -40), "B": (-60, 0), "C": (-60, 40), "Y": (60, 0)},
    "nand3_1": {"A": (-60, -40), "B": (-60, 0), "C": (-60, 40), "Y": (60, 0)},
    "a21oi_1": {"A1": (-80, -40), "A2": (-80, 0), "B1": (-80, 40), "Y": (80, 0)},
    "dfxtp_1": {"CLK": (-90, -10), "D": (-90, 10), "Q": (90, -10)},
    "dlxtp_1": {"D": (-90, -10), "GATE": (-90, 10), "Q": (90, -10)},
}
MOS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS = {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}
TWO = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
CAP = {"c0": (0, -30), "c1": (0, 30)}
CAPA = {"p": (0, -30), "m": (0, 30)}


class Sch:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.nl = 0
        self.slot = 0

    def ports(self, plist):
        for i, (kind, name) in enumerate(plist):
            self.lines.append(f"C {{{kind}pin.sym}} -400 {i*40 - 800} 0 0 {{name=p{i+1} lab={name}}}")

    def pos(self):
        col, row = divmod(self.slot, 8)
        self.slot += 1
        return col * 400, row * 200

    def labs(self, x, y, pins, nets):
        for pin, net in nets.items():
            px, py = pins[pin]
            self.nl += 1
            self.lines.append(f"C {{lab_pin.sym}} {x+px} {y+py} 0 0 {{name=l{self.nl} lab={net}}}")

    def note(self, x, y, text):
        if text:
            self.lines.append(f"T {{{text}}} {x-60} {y+50} 0 0 0.2 0.2 {{}}")

    def cell(self, kind, name, note="", **nets):
        x, y = self.pos()
        self.lines.append(f"C {{sky130_stdcells/{kind}.sym}} {x} {y} 0 0 {{name={name} VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }}")
        self.labs(x, y, SC[kind], nets)
        self.note(x, y, note)

    def mos(self, model, name, w, l, nf, d, g, s, b, note=""):
        x, y = self.pos()
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} mult=1 model={model} spiceprefix=X}}")
        pins = PMOS if model.startswith("pfet") else MOS
        self.labs(x, y, pins, {"D": d, "G": g, "S": s, "B": b})
        self.note(x, y, note)

    def res(self, name, w, l, p, m, b, note=""):
        x, y = self.pos()
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} model=res_high_po spiceprefix=X mult=1}}")
        self.labs(x, y, TWO, {"P": p, "M": m, "B": b})
        self.note(x, y, note)

    def mim(self, name, w, l, top, bot, note=""):
        x, y = self.pos()
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
        self.labs(x, y, CAP, {"c0": top, "c1": bot})
        self.note(x, y, note)

    def wire(self, name, value, net, note="wire-load estimate"):
        x, y = self.pos()
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device=\"wire load\"}}")
        self.labs(x, y, CAPA, {"p": net, "m": "VSS"})
        self.note(x, y, note)

    def text(self, s):
        self.lines.append(f"T {{written by {os.path.relpath(sys.argv[0])}; edit the script, not this file}} -400 -1000 0 0 0.3 0.3 {{}}")
        print("\n".join(self.lines), file=s)
