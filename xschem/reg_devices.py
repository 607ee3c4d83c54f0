"""Device table of xosc_reg for reg_sheets.py."""
import sys
from reg_geom import geom

PORTS = "XI EN ENB VBP AMPOK VDD VSS".split()

def rlen(r, w=0.5):
    # rppd: 70e-6/w end resistance + 260 ohm/sq body
    return (r - 70e-6/(w*1e-6))*(w+0.006)/260.0

P = {}   # parameters, overridable from the command line as name=value
def par(name, default):
    if name not in P:
        P[name] = default
    return P[name]

def devices():
    d = []
    def mos(name, kind, dr, g, s, b, w, l, ng=1):
        d.append(("m", name, kind, (dr, g, s, b), w, l, ng))
    def res(name, a, b, r, w=0.5):
        d.append(("r", name, (a, b), r, w))
    def cap(name, a, b, c):
        d.append(("c", name, (a, b), c))
    kw = int(par("kw", 16))
    w6 = par("w6", 24.0); l6 = par("l6", 1.5); wf = par("wf", 4.0)
    nf6 = int(round(w6/wf))
    # MAIN CELL
    mos("M6", "n", "D6", "G6", "S0", "VSS", w6, l6, nf6)
    mos("M6C", "n", "N7", "N7", "D6", "VSS", par("w6c", 32.0), par("l6c", 0.5), 4)
    mos("M8A", "n", "D8A", "G8", "S8", "VSS", w6*kw, l6, nf6*kw)
    mos("M8B", "n", "D8B", "G8", "S8", "VSS", w6*kw, l6, nf6*kw)
    mos("M8CA", "n", "VBI", "N7", "D8A", "VSS", par("w8c", 32.0), par("l6c", 0.5), 4)
    mos("M8CB", "n", "VBP", "N7", "D8B", "VSS", par("w8c", 32.0), par("l6c", 0.5), 4)
    res("R6", "S8", "S0", par("r6", 32.1e3))
    mos("M9I", "p", "VBI", "VBI", "VDD", "VDD", 4, 4)
    mos("M7", "p", "N7", "VBI", "VDD", "VDD", 4, 4)
    mos("M9", "p", "VBP", "VBP", "VDD", "VDD", 2, 2)
    mos("MLSP", "p", "N7", "VBR", "VDD", "VDD", 2, 12)
    res("RLS", "N7", "VG", par("rls", 1.9e6))
    mos("MLSN", "n", "VG", "VNB", "VSS", "VSS", 1, 16)
    res("R4", "VG", "G6", par("r4", 100e3))
    cap("CB", "N7", "G6", par("cb", 0.8e-12))
    cap("C4", "XI", "G6", par("c4", 0.53e-12))
    cap("C7", "G6", "VSS", par("c7", 0.25e-12))
    res("R5", "VG", "G8", par("r5", 100e3))
    cap("C5", "G8", "VSS", par("c5", 0.5e-12))
    cap("C6", "N7", "VSS", par("c6", 0.8e-12))
    cap("CD6", "D6", "VSS", par("cd6", 0.5e-12))
    cap("CVG", "VG", "VSS", par("cvg", 0.5e-12))
    # REPLICA
    mos("M6R", "n", "N7R", "N7R", "S0", "VSS", w6/2, l6, max(1, nf6//2))
    mos("M8R", "n", "VBR", "N7R", "S8R", "VSS", w6*kw/2, l6, max(1, nf6*kw//2))
    res("R6R", "S8R", "S0", 4*P["r6"])
    mos("M9R", "p", "VBR", "VBR", "VDD", "VDD", 2, 4)
    mos("M7R", "p", "N7R", "VBR", "VDD", "VDD", 2, 4)
    # BIAS
    mos("MBP", "p", "VNB", "VBR", "VDD", "VDD", 2, 12)
    mos("MB1", "n", "VNB", "VNB", "VSS", "VSS", 1, 16)
    # SOURCE LIFT
    res("R0", "S0", "NF", par("r0", 128e3))
    mos("MFT", "n", "NF", "EN", "VSS", "VSS", 8, 0.5)
    cap("CS0", "S0", "VSS", par("cs0", 3e-12))
    mos("MKP", "p", "VK", "VBI", "VDD", "VDD", 2, 2)
    mos("MKD", "n", "VK", "VK", "VSS", "VSS", 4, 4)
    mos("MSK", "n", "S0", "VK", "VSS", "VSS", 12, 4, 3)
    # START-UP, MAIN
    mos("MS2", "p", "SU", "VBP", "VDD", "VDD", 2, 2)
    mos("MSD", "n", "SU", "VNB", "VSS", "VSS", 0.15, 20)
    mos("MSIP", "p", "SUB", "SU", "VDD", "VDD", 0.5, 0.5)
    mos("MSIN", "n", "SUB", "SU", "VSS", "VSS", 0.5, 0.5)
    mos("MS1", "n", "VBI", "SUB", "VSS", "VSS", 0.15, par("lkick", 4.0))
    # START-UP, REPLICA
    mos("MS2R", "p", "SUR", "VBR", "VDD", "VDD", 4, 4)
    mos("MSDR", "n", "SUR", "EN", "VSS", "VSS", 0.15, 50)
    mos("MSIPR", "p", "SURB", "SUR", "VDD", "VDD", 0.5, 0.5)
    mos("MSINR", "n", "SURB", "SUR", "VSS", "VSS", 0.5, 0.5)
    mos("MS1R", "n", "VBR", "SURB", "VSS", "VSS", 0.15, par("lkick", 4.0))
    # SLEEP
    mos("MZ1", "p", "VBP", "EN", "VDD", "VDD", 0.5, 0.13)
    mos("MZ8", "p", "VBI", "EN", "VDD", "VDD", 0.5, 0.13)
    mos("MZ2", "p", "VBR", "EN", "VDD", "VDD", 0.5, 0.13)
    mos("MZ3", "p", "SU", "EN", "VDD", "VDD", 0.5, 0.13)
    mos("MZ4", "p", "SUR", "EN", "VDD", "VDD", 0.5, 0.13)
    mos("MZ5", "n", "VG", "ENB", "VSS", "VSS", 0.5, 0.13)
    mos("MZ6", "n", "N7R", "ENB", "VSS", "VSS", 0.5, 0.13)
    mos("MZ7", "n", "CMP", "ENB", "VSS", "VSS", 0.5, 0.13)
    # AMPLITUDE GOOD
    mos("MCA", "p", "CMP", "VBI", "VDD", "VDD", 2, 4)
    mos("MCB", "n", "CMP", "VNB", "VSS", "VSS", 1.5, 16)
    mos("MCH", "n", "CH", "VNB", "VSS", "VSS", 0.15, 16)
    mos("MCS", "n", "CMP", "AMPOK", "CH", "VSS", 0.15, 0.13)
    mos("MN1", "p", "O1", "CMP", "VDD", "VDD", 1, 0.13)
    mos("MN2", "p", "O2", "SUB", "O1", "VDD", 1, 0.13)
    mos("MN3", "p", "AMPOK", "ENB", "O2", "VDD", 1, 0.13)
    mos("MN4", "n", "AMPOK", "CMP", "VSS", "VSS", 0.5, 0.13)
    mos("MN5", "n", "AMPOK", "SUB", "VSS", "VSS", 0.5, 0.13)
    mos("MN6", "n", "AMPOK", "ENB", "VSS", "VSS", 0.5, 0.13)
    # WIRE LOADS
    wires = {"VBP": 10, "S0": 10, "N7": 5, "G6": 5, "VG": 5, "G8": 10, "D6": 2, "D8A": 10, "D8B": 10,
             "S8": 10, "VBI": 5, "VBR": 5, "N7R": 3, "S8R": 5, "VNB": 5, "VK": 3, "NF": 2, "SU": 2,
             "SUB": 2, "SUR": 2, "SURB": 2, "CMP": 3, "CH": 1, "O1": 1, "O2": 1}
    for net, ff in wires.items():
        d.append(("p", "CW" + net, (net, "VSS"), ff*1e-15))
    return d

def spice(name="xosc_reg"):
    out = [f".subckt {name} " + " ".join(PORTS)]
    for dev in devices():
        if dev[0] == "m":
            _, n, kind, pins, w, l, ng = dev
            a, dd, ps, pd = geom(w, ng)
            model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
            out.append(f"X{n} {' '.join(pins)} {model} w={w}u l={l}u ng={ng} m=1 "
                       f"as={a:.4g}p ad={dd:.4g}p ps={ps:.4g}u pd={pd:.4g}u")
        elif dev[0] == "r":
            _, n, pins, r, w = dev
            out.append(f"X{n} {pins[0]} {pins[1]} VSS rppd w={w}u l={rlen(r, w):.4g}u m=1 b=0")
        elif dev[0] == "c":
            _, n, pins, c = dev
            side = (c/1.5e-15)**0.5
            out.append(f"X{n} {pins[0]} {pins[1]} cap_cmim w={side:.4g}u l={side:.4g}u m=1")
        elif dev[0] == "p":
            _, n, pins, c = dev
            out.append(f"X{n} {pins[0]} {pins[1]} cparasitic C={c:.4g}")
    out.append(f".ends {name}")
    return "\n".join(out)

if __name__ == "__main__":
    for arg in sys.argv[1:]:
        k, v = arg.split("=")
        P[k] = float(v)
    print(spice())
