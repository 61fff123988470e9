import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cellrows import Sch

s = Sch()
ports = "VDD VSS CLK V RSTL SELL PA PAB PC P1 P1B P1D P1DB P2 P2B DP DPB DN DNB CV1 CV1B CV0 CV0B RST RSTB SA SAB CA CAB ZA ZAB SB SBB CB CBB ZB ZBB".split()
kinds = {"VDD": "io", "VSS": "io", "CLK": "i", "V": "i", "RSTL": "i", "SELL": "i"}
s.ports([(kinds.get(p, "o"), p) for p in ports])

# clock input and pa
s.cell("inv_1", "x1", "input buffer", A="CLK", Y="CKB")
s.cell("inv_2", "x2", "drives the main delay and five gates", A="CKB", Y="CK")
s.cell("inv_1", "x3", "", A="CK", Y="PAB")
s.cell("inv_1", "x4", "", A="PAB", Y="PA")

# comparator strobe, from pa falling to p1 falling
s.cell("nor3_1", "x5", "strobe only while p1 still holds the series capacitor on the gate", A="PA", B="CK", C="P1B", Y="PCX")
s.cell("buf_2", "x6", "drives the comparator tail and precharge gates", A="PCX", X="PC")

# strobe lead: clk falling edge delayed about 40 ns
s.res("R1", 0.35, 138, "CKB", "SD", "VSS", "main delay, 138 kohm with C1 sets 40 ns at tt")
s.mim("C1", 15, 15, "SD", "VSS", "main delay, 0.46 pF")
s.cell("inv_1", "x7", "detects the rising rc edge, whose lower threshold at ss_cold offsets the larger rc", A="SD", Y="SN")
s.cell("nor2_1", "x9", "AN low from clk rise to the delayed fall", A="CK", B="SN", Y="AN")

# p1, enabled a gap after p2d falls
s.cell("nor2_1", "x10", "", A="AN", B="P2DG", Y="P1X")
s.cell("inv_1", "x11", "", A="P1X", Y="P1B")
s.cell("inv_1", "x12", "", A="P1B", Y="P1")

# p1d, falling edge about 3 ns after p1
s.res("R2", 0.35, 35, "P1B", "D1R", "VSS", "p1d lag, 36 kohm with C2 gives 3 ns")
s.mim("C2", 7, 7, "D1R", "VSS", "p1d lag, 0.1 pF")
s.cell("nand2_1", "x14", "p1d falls when the delayed p1b rises", A="P1B", B="D1R", Y="P1DX")
s.cell("inv_1", "x15", "", A="P1DX", Y="P1DB")
s.cell("inv_1", "x16", "", A="P1DB", Y="P1D")

# gap from p1d falling to p2 rising
s.res("R3", 0.35, 55, "P1D", "G1R", "VSS", "gap, 56 kohm with C3 gives 10 ns at tt")
s.mim("C3", 10, 10, "G1R", "VSS", "gap, 0.21 pF")
s.cell("inv_1", "x17", "", A="G1R", Y="G1N")
s.cell("inv_1", "x18", "", A="G1N", Y="P1DG")

# p2
s.cell("nor2_1", "x19", "", A="CK", B="P1DG", Y="P2X")
s.cell("inv_1", "x20", "", A="P2X", Y="P2B")
s.cell("inv_1", "x21", "", A="P2B", Y="P2")

# p2d, falling edge about 3 ns after p2
s.res("R4", 0.35, 35, "P2B", "D2R", "VSS", "p2d lag, as R2")
s.mim("C4", 7, 7, "D2R", "VSS", "p2d lag, as C2")
s.cell("nand2_1", "x23", "p2d falls when the delayed p2b rises", A="P2B", B="D2R", Y="P2DX")
s.cell("inv_1", "x24", "", A="P2DX", Y="P2DB")
s.cell("inv_2", "x25", "drives dp, dn, the gap rc and the retiming window", A="P2DB", Y="P2D")

# gap from p2d falling to p1 rising
s.res("R5", 0.35, 55, "P2D", "G2R", "VSS", "gap, as R3")
s.mim("C5", 10, 10, "G2R", "VSS", "gap, as C3")
s.cell("inv_1", "x26", "", A="G2R", Y="G2N")
s.cell("inv_1", "x27", "", A="G2N", Y="P2DG")

# dac phases
s.cell("inv_1", "x28", "", A="V", Y="VB")
s.cell("nand2_1", "x29", "", A="P2D", B="V", Y="DPB")
s.cell("inv_1", "x30", "", A="DPB", Y="DP")
s.cell("nand2_1", "x31", "", A="P2D", B="VB", Y="DNB")
s.cell("inv_1", "x32", "", A="DNB", Y="DN")

# adder dac branch
s.cell("nand2_1", "x33", "", A="PA", B="V", Y="CV1B")
s.cell("inv_1", "x34", "", A="CV1B", Y="CV1")
s.cell("nand2_1", "x35", "", A="PA", B="VB", Y="CV0B")
s.cell("inv_1", "x36", "", A="CV0B", Y="CV0")

# retiming of rstl and sell
# latches on gates that never overlap: the first is open during the strobe, far
# from the rising clk edge that moves the logic's outputs, the second only in the
# gap after p2d falls while clk is high, so no edge can race through
s.cell("nor3_1", "x61", "open only between p2d falling and p1 rising, while clk is high", A="PAB", B="P2D", C="P1", Y="GAP")
s.cell("dlxtp_1", "x37", "takes rstl in the middle of the cycle", D="RSTL", GATE="PC", Q="RST1")
s.cell("dlxtp_1", "x38", "takes sell in the middle of the cycle", D="SELL", GATE="PC", Q="SEL1")
s.cell("dlxtp_1", "x39", "passes on after p2d falls, before p1 rises", D="RST1", GATE="GAP", Q="RSTI")
s.cell("dlxtp_1", "x40", "passes on after p2d falls, before p1 rises", D="SEL1", GATE="GAP", Q="SEL")
s.cell("inv_1", "x41", "", A="RSTI", Y="RSTB")
s.cell("inv_1", "x42", "", A="RSTB", Y="RST")
s.cell("inv_1", "x43", "", A="SEL", Y="SELB")

# noise-coupling controls
s.cell("nor2_1", "x44", "capture waits for the gap after p2d, when sel and rst have settled, so that the capacitor just filled is never reopened", A="PAB", B="P2DG", Y="PAS")
s.cell("nand3_1", "x45", "", A="P1", B="SEL", C="RSTB", Y="SAB")
s.cell("inv_1", "x46", "", A="SAB", Y="SA")
s.cell("nand3_1", "x47", "", A="PAS", B="SELB", C="RSTB", Y="CAB")
s.cell("inv_1", "x48", "", A="CAB", Y="CA")
s.cell("a21oi_1", "x49", "", A1="P2", A2="SEL", B1="RSTI", Y="ZAB")
s.cell("inv_1", "x50", "", A="ZAB", Y="ZA")
s.cell("nand3_1", "x51", "", A="P1", B="SELB", C="RSTB", Y="SBB")
s.cell("inv_1", "x52", "", A="SBB", Y="SB")
s.cell("nand3_1", "x53", "", A="PAS", B="SEL", C="RSTB", Y="CBB")
s.cell("inv_1", "x54", "", A="CBB", Y="CB")
s.cell("a21oi_1", "x55", "", A1="P2", A2="SELB", B1="RSTI", Y="ZBB")
s.cell("inv_1", "x56", "", A="ZBB", Y="ZB")

# wire loads
s.wire("C6", "10f", "CK")
s.wire("C7", "10f", "P2D")
s.wire("C8", "5f", "PA")
s.wire("C9", "5f", "SD")
s.text(open(sys.argv[1], "w"))
