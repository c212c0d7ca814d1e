"""Draws dac1, dac2, capbank1, capbank2 and retime as xschem schematics.

    python3 tools/schematics/cells.py [FOLDER]     (default: cells)
"""
import math
import sys

HEADER = ('v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n'
          'T {drawn by tools/schematics/cells.py, so edit there and draw again} -300 -460 0 0 0.3 0.3 {}\n')


class Sheet:
    def __init__(self):
        self.lines = []
        self.count = {}

    def name(self, prefix):
        n = self.count.get(prefix, 0)
        self.count[prefix] = n + 1
        return f"{prefix}{n}"

    def label(self, x, y, net, right=False):
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name={self.name('l')} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def port(self, kind, x, y, net):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={self.name('p')} lab={net}}}")

    def nmos(self, name, x, y, d, g, s, b, w, l, ng, why):
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m=1 model=sg13_lv_nmos spiceprefix=X}}")
        self.label(x + 20, y - 30, d, True)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, s, True)
        self.label(x + 20, y, b, True)
        self.text(x + 60, y - 10, why)

    def pmos(self, name, x, y, d, g, s, b, w, l, ng, why):
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X}}")
        self.label(x + 20, y + 30, d, True)
        self.label(x - 20, y, g)
        self.label(x + 20, y - 30, s, True)
        self.label(x + 20, y, b, True)
        self.text(x + 60, y - 10, why)

    def rppd(self, name, x, y, p, m, w, l, why):
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w}e-6 l={l}e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}}")
        self.label(x, y - 30, p, True)
        self.label(x, y + 30, m, True)
        if why:
            self.text(x + 60, y - 10, why)

    def wire(self, name, x, y, net, femto, why):
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={femto}f spiceprefix=X}}")
        self.label(x, y - 30, net, True)
        self.label(x, y + 30, "VSS", True)
        self.text(x + 60, y - 10, why)

    def mim(self, name, x, y, top, bottom, w, l, why):
        # c0 is the top plate (upper pin), c1 the bottom plate
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w:.3f}e-6 l={l:.3f}e-6 m=1 spiceprefix=X}}")
        self.label(x, y - 30, top, True)
        self.label(x, y + 30, bottom, True)
        self.text(x + 60, y - 10, why)

    def cell(self, sym, name, x, y, pins, why):
        self.lines.append(f"C {{sg13g2_stdcells/{sym}.sym}} {x} {y} 0 0 {{name={name} VDD=VDD VSS=VSS prefix=sg13g2_ }}")
        for (px, py, net) in pins:
            self.label(x + px, y + py, net, px > 0)
        self.text(x - 60, y + 40, why)

    def write(self, path):
        with open(path, "w") as f:
            f.write(HEADER)
            f.write("\n".join(self.lines) + "\n")


# dac

def dac(path, segment_l, unit_kohm, switch_n, switch_p):
    s = Sheet()
    ports = ["VDD", "VSS", "VREFP", "VREFN", "OUTP", "OUTN"] + \
        [f"GP{j}" for j in range(7)] + [f"GN{j}" for j in range(7)]
    for i, p in enumerate(ports):
        kind = "opin" if p.startswith("OUT") else ("iopin" if p.startswith(("V")) else "ipin")
        s.port(kind, -400, -400 + 30 * i, p)
    seg_kohm = unit_kohm / 4
    for j in range(7):
        for side, gate, out in (("P", f"GP{j}", "OUTP"), ("N", f"GN{j}", "OUTN")):
            x = 400 * (2 * j + (side == "N"))
            y = 0
            node = f"S{side}{j}"
            s.pmos(f"MP{side}{j}", x, y, node, gate, "VREFP", "VDD",
                   switch_p[0], 0.13, switch_p[1], switch_p[2])
            s.nmos(f"MN{side}{j}", x, y + 160, node, gate, "VREFN", "VSS",
                   switch_n[0], 0.13, switch_n[1], switch_n[2])
            nets = [node, f"R{side}{j}a", f"R{side}{j}b", f"R{side}{j}c", out]
            for k in range(4):
                why = (f"{seg_kohm:g} kohm, four equal segments spread the body capacitance" if k == 0 else
                       "equal segment, same direction")
                s.rppd(f"R{side}{j}{'abcd'[k]}", x + 20, 360 + 160 * k, nets[k], nets[k + 1],
                       1, segment_l, why)
    s.write(path)


# trim capacitor bank

def mim_side(c_ff):
    # square plate: 1.5 fF/um2 area and 0.04 fF/um edge
    a, b, c = 1.5, 0.16, -c_ff
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def capbank(path, cnom_ff, fixed_ff, units_ff, switch_w, switch_ng, switch_why):
    s = Sheet()
    for i, p in enumerate(["VDD", "VSS", "TOP", "VG", "T0", "T1", "T2", "T3"]):
        s.port("iopin" if i < 4 else "ipin", -400, -400 + 30 * i, p)
    side = mim_side(fixed_ff)
    s.mim("CF", 0, 0, "VG", "TOP", side, side,
          f"{fixed_ff:.0f} ff, 0.82 cnom, bottom plate on the output side")
    for k in range(4):
        x = 400 + 600 * k
        inner = f"N{k}"
        on = f"ON{k}"
        off = f"OFF{k}"
        side = mim_side(units_ff[k])
        s.mim(f"CU{k}", x, 0, inner, "TOP", side, side,
              f"{units_ff[k]:.0f} ff, {2**k} lsb of 0.03 cnom")
        s.nmos(f"MS{k}", x - 20, 160, "VG", on, inner, "VSS", switch_w[k], 0.35, switch_ng[k],
               switch_why[k])
        s.nmos(f"MTN{k}", x - 20, 320, "TOP", off, inner, "VSS", 0.5, 0.13, 1,
               "holds the floating plate at top when off")
        s.pmos(f"MTP{k}", x - 20, 480, inner, on, "TOP", "VDD", 0.5, 0.13, 1,
               "minimum, static")
        s.pmos(f"MIP{k}", x - 20, 640, off, f"T{k}", "VDD", "VDD", 0.5, 0.13, 1, "minimum, static bit")
        s.nmos(f"MIN{k}", x - 20, 800, off, f"T{k}", "VSS", "VSS", 0.3, 0.13, 1, "minimum, static bit")
        s.pmos(f"MBP{k}", x - 20, 960, on, off, "VDD", "VDD", 0.5, 0.13, 1,
               "switch gate from the rail, not from the pin")
        s.nmos(f"MBN{k}", x - 20, 1120, on, off, "VSS", "VSS", 0.3, 0.13, 1, "minimum, static bit")
    s.write(path)


# retiming

def inverter(s, name, x, y, a, out, wn, wp, why, ng_n=1, ng_p=1):
    s.pmos(f"MP{name}", x, y, out, a, "VDD", "VDD", wp, 0.13, ng_p, why)
    s.nmos(f"MN{name}", x, y + 100, out, a, "VSS", "VSS", wn, 0.13, ng_n, "half the pmos for equal edges")


def retime(path, sz):
    s = Sheet()
    ports = ["VDD", "VSS", "CLK", "CLKC"] + [f"Q{j}" for j in range(7)] + [f"D{j}" for j in range(7)] + \
        [f"A{j}" for j in range(7)] + [f"AB{j}" for j in range(7)] + \
        [f"B{j}" for j in range(7)] + [f"BB{j}" for j in range(7)]
    for i, p in enumerate(ports):
        kind = "iopin" if p in ("VDD", "VSS") else ("ipin" if p == "CLK" or p.startswith("Q") else "opin")
        s.port(kind, -600, -400 + 30 * i, p)

    # clock: flip-flops on the falling pin edge, comparators on the rising one
    inverter(s, "CK", 0, 0, "CLK", "CKB", *sz["ck"])
    inverter(s, "CF", -300, 0, "CLK", "CKF", *sz["cf"])
    inverter(s, "CC1", 300, 0, "CLK", "CC1", *sz["cc1"])
    inverter(s, "CC2", 600, 0, "CC1", "CLKC", *sz["cc2"])

    # wire loads: clocks run along the seven bit slices
    s.wire("CW1", 900, 0, "CLK", 30, "estimated wire, 200 um along the slices")
    s.wire("CW2", 1100, 0, "CKB", 30, "estimated wire, 200 um along the slices")
    s.wire("CW3", 1300, 0, "CKF", 20, "estimated wire to seven flip-flops")

    for j in range(7):
        x = 1400 * j
        y = 400
        s.cell("sg13g2_dfrbp_1", f"xff{j}", x + 100, y,
               [(-90, -20, "CKF"), (-90, 0, f"Q{j}"), (-90, 20, "VDD"), (90, -20, f"QT{j}"), (90, 0, f"QN{j}")],
               "kit flip-flop, reset unused")
        s.cell("sg13g2_buf_1", f"xdo{j}", x + 100, y + 200, [(-40, 0, f"QT{j}"), (40, 0, f"D{j}")],
               "output pin load kept off q")

        # both rails are set up while clk is high and released by the falling edge
        inverter(s, f"PT{j}", x, y + 400, f"Q{j}", f"PT{j}", *sz["pre"])
        inverter(s, f"PX{j}", x - 300, y + 650, f"Q{j}", f"PX{j}", *sz["prex"])
        inverter(s, f"PC{j}", x, y + 650, f"PX{j}", f"PC{j}", *sz["pre"])
        for rail, src, fb in (("T", f"PT{j}", f"A{j}"), ("C", f"PC{j}", f"AB{j}")):
            yy = y + (900 if rail == "T" else 1500)
            node = f"L{rail}{j}"
            s.nmos(f"MNL{rail}{j}", x, yy, node, "CKB", src, "VSS", sz["gate"][0], 0.13, 1, sz["gate"][2])
            s.pmos(f"MPL{rail}{j}", x, yy + 150, node, "CLK", src, "VDD", sz["gate"][1], 0.13, 1,
                   "opens straight from the pin edge")
            inverter(s, f"K{rail}{j}", x, yy + 300, fb, f"K{rail}{j}", *sz["keep"])
            s.nmos(f"MNH{rail}{j}", x + 300, yy + 300, node, "CLK", f"K{rail}{j}", "VSS",
                   sz["keepgate"][0], 0.13, 1, sz["keepgate"][2])
            s.pmos(f"MPH{rail}{j}", x + 300, yy + 450, node, "CKB", f"K{rail}{j}", "VDD",
                   sz["keepgate"][1], 0.13, 1, "minimum")
        inverter(s, f"A{j}", x + 700, y + 400, f"LT{j}", f"A{j}", *sz["drive"])
        inverter(s, f"B{j}", x + 700, y + 650, f"LT{j}", f"B{j}", *sz["drive"])
        inverter(s, f"AB{j}", x + 700, y + 900, f"LC{j}", f"AB{j}", *sz["drive"])
        inverter(s, f"BB{j}", x + 700, y + 1150, f"LC{j}", f"BB{j}", *sz["drive"])
    s.write(path)


if __name__ == "__main__":
    root = sys.argv[1] if len(sys.argv) > 1 else "cells"
    sw_n = (4, 1, "w for 0.6 kohm at ss_cold, 1.4 % of the unit")
    sw_p = (8, 2, "w for 0.5 kohm at ss_cold with the body at vdd")
    dac(f"{root}/dac1.sch", 40.6, 42, sw_n, sw_p)
    dac(f"{root}/dac2.sch", 44.49, 46, sw_n, sw_p)
    widths = [16, 28, 52, 96]
    switch_why = [
        "wider than binary, a narrow channel has a higher vth",
        "wider than binary, a narrow channel has a higher vth",
        "one finger, a narrow channel has a higher vth",
        "l 0.35u clears the short-channel vth rise, zero near 2 ghz at ss_cold",
    ]
    fingers = [1, 1, 1, 2]
    for name, cnom in (("capbank1", 2100.0), ("capbank2", 2000.0)):
        units = [0.03 * cnom * 2**k for k in range(4)]
        capbank(f"{root}/{name}.sch", cnom, 0.82 * cnom, units, widths, fingers, switch_why)
    sizes = {
        "ck": (4, 8, "fast clock edge into fourteen latch gates", 2, 2),
        "cf": (1.5, 3, "seven flip-flop clocks, output timing is relaxed"),
        "cc1": (2.5, 5, "fanout 4 into the comparator clock driver"),
        "cc2": (10, 20, "seven comparator clocks and 40 ff of wire in 50 ps", 2, 4),
        "pre": (1, 2, "charges the latch node through its gate"),
        "prex": (0.5, 1, "own stage so both rails see equal loads"),
        "gate": (1, 2, "latch node settles 0.1 ns after the edge at ss_cold"),
        "keep": (0.3, 0.3, "weak, holds the latch while clk is high"),
        "keepgate": (0.3, 0.3, "minimum"),
        "drive": (1.7, 3.4, "one dac switch pair, 20 ff"),
    }
    retime(f"{root}/retime.sch", sizes)
