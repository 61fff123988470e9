import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cellrows import Sch

s = Sch()
s.ports([("io", "VDD"), ("io", "VSS"), ("i", "INP"), ("i", "INN"), ("i", "CLK"), ("o", "Q"), ("o", "QB")])

n, p = "nfet_01v8", "pfet_01v8"
s.mos(n, "MT", 4, 0.15, 2, "TAIL", "CLK", "VSS", "VSS", "tail, short L for speed, sized above the pair current")
s.mos(n, "M1", 4, 0.5, 2, "DA", "INP", "TAIL", "VSS", "pair, WL 2 um2 keeps Vt mismatch 3.4 mV rms")
s.mos(n, "M2", 4, 0.5, 2, "DB", "INN", "TAIL", "VSS", "pair, as M1")
s.mos(n, "M3", 2, 0.15, 1, "OA", "OB", "DA", "VSS", "nmos latch, minimum L for gm/C")
s.mos(n, "M4", 2, 0.15, 1, "OB", "OA", "DB", "VSS", "nmos latch, as M3")
s.mos(p, "M5", 2, 0.15, 1, "OA", "OB", "VDD", "VDD", "pmos latch")
s.mos(p, "M6", 2, 0.15, 1, "OB", "OA", "VDD", "VDD", "pmos latch, as M5")
s.mos(p, "M7", 1, 0.15, 1, "OA", "CLK", "VDD", "VDD", "output precharge, small to load OA lightly")
s.mos(p, "M8", 1, 0.15, 1, "OB", "CLK", "VDD", "VDD", "output precharge, as M7")
s.mos(p, "M9", 1, 0.15, 1, "DA", "CLK", "VDD", "VDD", "pair drain precharge, clears memory")
s.mos(p, "M10", 1, 0.15, 1, "DB", "CLK", "VDD", "VDD", "pair drain precharge, as M9")

s.cell("inv_1", "x5", "isolates OA from the latch state, whose gate load would add hysteresis", A="OA", Y="SA")
s.cell("inv_1", "x6", "isolates OB, as x5", A="OB", Y="SB")
s.cell("inv_1", "x7", "restores active-low set", A="SA", Y="SN")
s.cell("inv_1", "x8", "restores active-low reset", A="SB", Y="RN")
s.cell("nand2_1", "x1", "sr latch, set by OA low", A="SN", B="QBI", Y="QI")
s.cell("nand2_1", "x2", "sr latch, reset by OB low", A="RN", B="QI", Y="QBI")
s.cell("inv_2", "x3", "output buffer, isolates the latch", A="QBI", Y="Q")
s.cell("inv_2", "x4", "output buffer, isolates the latch", A="QI", Y="QB")

s.wire("C1", "2f", "OA")
s.wire("C2", "2f", "OB")
s.wire("C3", "3f", "TAIL")
s.text(open(sys.argv[1], "w"))
