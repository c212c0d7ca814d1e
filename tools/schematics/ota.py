"""Draws ota1, ota2 and bias as xschem schematics from the sizes in ota.json.

    python3 tools/schematics/ota.py [FOLDER]     (default: cells)
"""
import json
import os
import sys

PR = "sg13g2_pr"
HERE = os.path.dirname(os.path.abspath(__file__))

# symbol pin offsets (unrotated)
MOS_PINS = {"nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
            "pmos": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)]}
TWO_PINS = [("P", 0, -30), ("M", 0, 30)]


def um(x):
    return f"{x:.4g}u"


def meters(x):
    return f"{x:.6g}e-6"


class Cell:
    def __init__(self, name, ports, dirs=None):
        self.name = name
        self.ports = ports
        self.dirs = dirs or {}
        self.items = []

    def mos(self, kind, name, d, g, s, w, l, ng=1, m=1, note="", b=None):
        b = b or ("VSS" if kind == "nmos" else "VDD")
        self.items.append(dict(type=kind, name=name, nets=dict(D=d, G=g, S=s, B=b), w=w, l=l, ng=ng, m=m, note=note))

    def res(self, kind, name, p, n, w, l, note=""):
        self.items.append(dict(type=kind, name=name, nets=dict(P=p, M=n), w=w, l=l, note=note))

    def cap(self, name, p, n, w, l, note=""):
        self.items.append(dict(type="cmim", name=name, nets=dict(P=p, M=n), w=w, l=l, note=note))

    def sch(self):
        out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
               "T {drawn by tools/schematics/ota.py from ota.json, so edit there and draw again} -300 -460 0 0 0.3 0.3 {}"]
        label = 0
        for k, port in enumerate(self.ports):
            sym = {"in": "ipin.sym", "out": "opin.sym"}.get(self.dirs.get(port), "iopin.sym")
            out.append(f"C {{{sym}}} -300 {-400 + 30 * k} 0 0 {{name=p{k + 1} lab={port}}}")
        columns = 6
        for k, it in enumerate(self.items):
            x = 300 * (k % columns)
            y = 260 * (k // columns)
            if it["type"] in ("nmos", "pmos"):
                sym = f"{PR}/sg13_lv_{it['type']}.sym"
                attrs = (f"name={it['name']} l={um(it['l'])} w={um(it['w'])} ng={it['ng']} m={it['m']} "
                         f"model=sg13_lv_{it['type']} spiceprefix=X")
                pins = MOS_PINS[it["type"]]
            elif it["type"] in ("rppd", "rhigh"):
                sym = f"{PR}/{it['type']}.sym"
                attrs = (f"name={it['name']} w={meters(it['w'])} l={meters(it['l'])} model={it['type']} "
                         f"body=VSS spiceprefix=X b=0 m=1")
                pins = TWO_PINS
            else:
                sym = f"{PR}/cap_cmim.sym"
                attrs = f"name={it['name']} model=cap_cmim w={meters(it['w'])} l={meters(it['l'])} m=1 spiceprefix=X"
                pins = TWO_PINS
            out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
            for pin, dx, dy in pins:
                label += 1
                flip = 0 if dx < 0 else 1
                out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={it['nets'][pin]}}}")
            if it["note"]:
                out.append(f"T {{{it['note']}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")
        return "\n".join(out) + "\n"


def ota(name, p):
    c = Cell(name, ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "CMO", "CMC", "IB", "IBC"],
             {**{k: "in" for k in ("INP", "INN", "VCM", "CMC", "IB", "IBC")}, **{k: "out" for k in ("OUTP", "OUTN", "CMO")}})
    n = p["note"]
    # bias
    c.mos("nmos", "MB", "IB", "IB", "VSS", p["wn"], p["ln"], p["ngn"], p["mb"], n.get("MB", ""))
    c.mos("nmos", "M0", "TAIL", "IB", "VSS", p.get("wt", p["wn"]), p.get("lt", p["ln"]), p["ngn"], p["m0"], n.get("M0", ""))
    # input pair
    c.mos("nmos", "M1P", "S1P", "INP", "TAIL", p["w1"], p["l1"], p["ng1"], 1, n.get("M1", ""))
    c.mos("nmos", "M1N", "S1N", "INN", "TAIL", p["w1"], p["l1"], p["ng1"], 1, n.get("M1", ""))
    # first-stage loads, mirrors of the common-mode amplifier's diode
    c.mos("pmos", "M3P", "S1P", "CMC", "VDD", p["w3"], p["l3"], p["ng3"], p["m3"], n.get("M3", ""))
    c.mos("pmos", "M3N", "S1N", "CMC", "VDD", p["w3"], p["l3"], p["ng3"], p["m3"], n.get("M3", ""))
    # second stage
    c.mos("pmos", "M5P", "OUTP", "S1P", "VDD", p["w5"], p["l5"], p["ng5"], 1, n.get("M5", ""))
    c.mos("pmos", "M5N", "OUTN", "S1N", "VDD", p["w5"], p["l5"], p["ng5"], 1, n.get("M5", ""))
    c.mos("nmos", "M6P", "OUTP", "IB", "VSS", p["wn"], p["ln"], p["ngn"], p["m6"], n.get("M6", ""))
    c.mos("nmos", "M6N", "OUTN", "IB", "VSS", p["wn"], p["ln"], p["ngn"], p["m6"], n.get("M6", ""))
    # miller compensation
    c.res("rppd", "RZP", "OUTP", "ZP", p["wrz"], p["lrz"], n.get("RZ", ""))
    c.res("rppd", "RZN", "OUTN", "ZN", p["wrz"], p["lrz"], n.get("RZ", ""))
    c.cap("CCP", "ZP", "S1P", p["wcc"], p["wcc"], n.get("CC", ""))
    c.cap("CCN", "ZN", "S1N", p["wcc"], p["wcc"], n.get("CC", ""))
    # common-mode sense
    c.res("rhigh", "RSP", "OUTP", "CMS", p["wrs"], p["lrs"], n.get("RS", ""))
    c.res("rhigh", "RSN", "OUTN", "CMS", p["wrs"], p["lrs"], n.get("RS", ""))
    c.cap("CSP", "OUTP", "CMS", p["wcs"], p["wcs"], n.get("CS", ""))
    c.cap("CSN", "OUTN", "CMS", p["wcs"], p["wcs"], n.get("CS", ""))
    # common-mode amplifier
    c.mos("nmos", "MBC", "IBC", "IBC", "VSS", p["wn"], p["ln"], p["ngn"], p["mbc"], n.get("MBC", ""))
    c.mos("nmos", "MCT", "CTAIL", "IBC", "VSS", p["wn"], p["ln"], p["ngn"], p["mct"], n.get("MCT", ""))
    c.mos("nmos", "MC1", "CMO", "CMS", "CTAIL", p["wc1"], p["lc1"], p["ngc1"], 1, n.get("MC1", ""))
    c.mos("nmos", "MC2", "CREF", "VCM", "CTAIL", p["wc1"], p["lc1"], p["ngc1"], 1, n.get("MC1", ""))
    c.mos("pmos", "MC3", "CMO", "CMO", "VDD", p["w3"], p["l3"], p["ng3"], p["mc3"], n.get("MC3", ""))
    c.mos("pmos", "MC4", "CREF", "CREF", "VDD", p["w3"], p["l3"], p["ng3"], p["mc3"], n.get("MC3", ""))
    return c


def bias(p):
    c = Cell("bias", ["VDD", "VSS", "IBIAS", "IB1", "IBC1", "IB2", "IBC2"],
             {"IBIAS": "in", **{k: "out" for k in ("IB1", "IBC1", "IB2", "IBC2")}})
    n = p["note"]
    c.mos("nmos", "MN0", "IBIAS", "IBIAS", "VSS", p["wn"], p["ln"], 1, p["mn0"], n.get("MN0", ""))
    c.mos("nmos", "MN1", "PB", "IBIAS", "VSS", p["wn"], p["ln"], 1, p["mn1"], n.get("MN1", ""))
    c.mos("pmos", "MP0", "PB", "PB", "VDD", p["wp"], p["lp"], 1, p["mp0"], n.get("MP0", ""))
    for port, key in (("IB1", "mib1"), ("IBC1", "mibc1"), ("IB2", "mib2"), ("IBC2", "mibc2")):
        c.mos("pmos", "MP" + port, port, "PB", "VDD", p["wp"], p["lp"], 1, p[key], n.get(key, ""))
    return c


def main(folder):
    with open(os.path.join(HERE, "ota.json")) as handle:
        design = json.load(handle)
    for cell in (ota("ota1", design["ota1"]), ota("ota2", design["ota2"]), bias(design["bias"])):
        with open(os.path.join(folder, cell.name + ".sch"), "w") as handle:
            handle.write(cell.sch())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "cells")
