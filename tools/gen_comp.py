#!/usr/bin/env python3
"""Type out xschem/lirmac_comp.sch, the readout comparator.

Run from the project root: python3 tools/gen_comp.py
Ports CLKC INP INN DIP DIN OUTP OUTN VDD VSS. Jeon and Kim's double tail
("A Low-offset High-speed Double-tail Dual-rail Dynamic Latched Comparator",
section 3 and figure 3): NMOS input stage, inverter pair Di -> Di', and the
NMOS-regenerating output latch. The device list below carries each size and
its reason; the schematic places them with a label on every pin.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from xsch import Schematic  # noqa: E402

# (kind, name, D, G, S, B, W um, L um, fingers, reason)
DEVICES = [
    ("n", "M0", "TAIL", "CLKC", "VSS", "VSS", 0.5, 0.13, 1,
     "tail 0.5/0.13, triode with CLKC high: sets the Di fall to about 0.45 ns at tt, so 1 mV leaves the latch a Di prime skew it resolves at ss -40 C 1.0 V (a 2 um tail did not)"),
    ("n", "M1", "DIP", "INP", "TAIL", "VSS", 12, 0.5, 4,
     "input 12/0.5 in 4 fingers, 6 um2: sigma(dVt) of the pair 2.2 mV (3.9 mV um); W/L 24 holds it near weak inversion at VCM 0.7 V, so I/gm and with it the trim weight stay small"),
    ("n", "M2", "DIN", "INN", "TAIL", "VSS", 12, 0.5, 4,
     "matched to M1 (common centroid in layout)"),
    ("p", "M3", "DIP", "CLKC", "VDD", "VDD", 1, 0.13, 1,
     "Di precharge to VDD while CLKC = 0; 1 um resets 30 fF in well under the 6 ns precharge window"),
    ("p", "M4", "DIN", "CLKC", "VDD", "VDD", 1, 0.13, 1, "as M3"),
    ("p", "M5", "DIPB", "DIP", "VDD", "VDD", 4, 0.13, 1,
     "Di inverter P 4/0.13 against N 0.3/0.13: trips high, near VDD - |Vtp|, while the Di difference is largest; a balanced pair tripped after it had collapsed and the latch hung at ss -40 C 1.0 V"),
    ("n", "M6", "DIPB", "DIP", "VSS", "VSS", 0.3, 0.13, 1, "Di inverter, N side"),
    ("p", "M7", "DINB", "DIN", "VDD", "VDD", 4, 0.13, 1, "as M5"),
    ("n", "M8", "DINB", "DIN", "VSS", "VSS", 0.3, 0.13, 1, "as M6"),
    ("p", "M9", "OUTN", "DIPB", "VDD", "VDD", 0.5, 0.13, 1,
     "OUTN to VDD while DIP prime = 0; small, as it fights the latch while DIP prime rises"),
    ("p", "M10", "OUTN", "OUTP", "VDD", "VDD", 1, 0.13, 1,
     "PMOS cross pair 1/0.13: holds the high output at full rail after the decision"),
    ("n", "M11", "OUTN", "OUTP", "SWN", "VSS", 2, 0.13, 1,
     "NMOS regenerating pair 2/0.13 (the paper, section 3): turns the Di prime skew into output swing; sized at ss 125 C 1.0 V"),
    ("n", "M12", "SWN", "DIPB", "VSS", "VSS", 4, 0.13, 1,
     "latch tail 4/0.13 gated by Di prime: the side whose Di prime rises first pulls its output down first"),
    ("p", "M13", "SWN", "DIPB", "VDD", "VDD", 0.5, 0.13, 1, "Sw node to VDD in reset so both Sw start equal"),
    ("p", "M14", "OUTP", "DINB", "VDD", "VDD", 0.5, 0.13, 1, "OUTP to VDD while DIN prime = 0; as M9"),
    ("p", "M15", "OUTP", "OUTN", "VDD", "VDD", 1, 0.13, 1, "as M10"),
    ("n", "M16", "OUTP", "OUTN", "SWP", "VSS", 2, 0.13, 1, "as M11"),
    ("n", "M17", "SWP", "DINB", "VSS", "VSS", 4, 0.13, 1, "as M12"),
    ("p", "M18", "SWP", "DINB", "VDD", "VDD", 0.5, 0.13, 1, "as M13"),
    # Kickback compensation (an addition to the paper's circuit): SUM and REF float from the strobe
    # to the decision, so what the input stage draws from them counts against the kickback row (R6).
    ("n", "MXP", "DIN", "INP", "DIN", "VSS", 10, 0.13, 10,
     "neutraliser: gate on INP, source and drain on DIN, 10 x 1/0.13 (20 um of gate edge against the pair's 12 um "
     "of drain edge, over-sized as the pair nears triode at the decision): cancels the Miller pull of the Di split "
     "through the pair's Cgd, most of the attenuation (about 2 of 19.5 mV at ff, now 0.4 to 0.8 in the kickback deck); 1 um fingers "
     "share diffusions, as it loads Di and the trim weight follows 1/C_Di"),
    ("n", "MXN", "DIP", "INN", "DIP", "VSS", 10, 0.13, 10, "as MXP, INN to DIP"),
    ("p", "MK1P", "CKFB", "CLKC", "VDD", "VDD", 1, 0.13, 1,
     "CKF = CLKC through two inverters (1/0.5, then 2/1): rises about 25 ps after the tail starts to fall (ff); the lag leaves a common kick of about 5 mV on SUM and REF alike, since their plates sit behind matched drives (prech, thresh)"),
    ("n", "MK1N", "CKFB", "CLKC", "VSS", "VSS", 0.5, 0.13, 1, "as MK1P"),
    ("p", "MK2P", "CKF", "CKFB", "VDD", "VDD", 2, 0.13, 1, "as MK1P"),
    ("n", "MK2N", "CKF", "CKFB", "VSS", "VSS", 1, 0.13, 1, "as MK1P"),
    ("p", "MK3P", "CKSB", "CLKC", "VDD", "VDD", 0.5, 0.13, 1,
     "CKS = CLKC through two inverters, the second with a weak 0.2 um pull-up: a ramp over about 0.35 ns at ff, "
     "while the Di nodes fall and pull the inputs down through the pair's Cgd"),
    ("n", "MK3N", "CKSB", "CLKC", "VSS", "VSS", 0.3, 0.13, 1, "as MK3P"),
    ("p", "MK4P", "CKS", "CKSB", "VDD", "VDD", 0.2, 0.13, 1, "as MK3P"),
    ("n", "MK4N", "CKS", "CKSB", "VSS", "VSS", 0.5, 0.13, 1, "as MK3P"),
]

# Common-kick compensation: a MIM from each input to CKF and to CKS, equal on both inputs.
# (name, top plate, bottom plate, side um, reason)
MIMS = [
    ("CCP1", "INP", "CKF", 1.2, "fast part: about 2.5 fF x VDD lifts each input as the tail falls and the pair's "
     "channel forms (the common kick's first 0.1 ns)"),
    ("CCN1", "INN", "CKF", 1.2, "as CCP1"),
    ("CCP2", "INP", "CKS", 2.9, "ramp part: about 13 fF x VDD over the Di fall. Together the common kick at the "
     "decision goes from -15..-18 mV to within about +-0.5 mV at ff: SUM's unselected plates float at the strobe "
     "(REF's replica plates do not), so any common kick left turns about half into a differential one"),
    ("CCN2", "INN", "CKS", 2.9, "as CCP2"),
]

PORTS = [("ipin", "CLKC"), ("ipin", "INP"), ("ipin", "INN"), ("iopin", "DIP"), ("iopin", "DIN"),
         ("opin", "OUTP"), ("opin", "OUTN"), ("iopin", "VDD"), ("iopin", "VSS")]

HEADER = (
    "lirmac_comp: double-tail comparator (Jeon and Kim, section 3 and figure 3). generated by tools/gen_comp.py; do not edit.\n"
    "CLKC = 0: reset, Di at VDD, Di prime at 0, OUTP = OUTN = VDD.  CLKC = 1: the pair integrates on Di; DIP falls first when V(INP) > V(INN),\n"
    "DIP prime rises first and its tail (M12) pulls OUTN down: OUTN falls when V(INP) > V(INN), OUTP when V(INP) < V(INN).\n"
    "Added to the paper's circuit against kickback: neutralisers MXP/MXN and compensation MIMs CCP1..CCN2 driven by local clock copies CKF, CKS.\n"
    "Schematic figures (signoff run): kickback 1.95 mV at ff -40 C, 1.87 mV at 125 C (row 1.5 mV, not met; attenuation 1.8 to 3.0 %); delay 1.43 ns at ss 1.0 V -40 C, 1.26 ns at 125 C.\n"
    "Junction areas: W x 0.34 um a strip, inner finger strips counted like end strips (an over-estimate).  Wire loads come from the extracted layout.")


def main(path):
    s = Schematic(HEADER)
    for i, (kind, net) in enumerate(PORTS):
        s.port(kind, net, -400, 40 * i)
    for i, (kind, name, d, g, src, b, w, l, ng, why) in enumerate(DEVICES):
        x, y = (i % 6) * 420, (i // 6) * 260
        s.mos(kind, name, x, y, d=d, g=g, s=src, b=b, w=w, l=l, ng=ng)
        s.text(why, x + 60, y + 40, size=0.18)
    for j, (name, plus, minus, side, why) in enumerate(MIMS):
        i = len(DEVICES) + j
        x, y = (i % 6) * 420, (i // 6) * 260
        s.cmim(name, x, y, plus=plus, minus=minus, w=side, l=side)
        s.text(why, x + 60, y + 40, size=0.18)
    s.write(path)


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    main(os.path.join(root, "xschem", "lirmac_comp.sch"))
