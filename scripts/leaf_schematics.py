"""Type out the jelcol leaf schematics and their symbols from device lists."""
import argparse
import os
import sys

OUT = "xschem"

HDR = "v {xschem version=3.4.7 file_version=1.2}\n"
KIT = {
    "nmos": ("sg13g2_pr/sg13_hv_nmos.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "pmos": ("sg13g2_pr/sg13_hv_pmos.sym", {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}),
    "cap": ("sg13g2_pr/cap_cmim.sym", {"c0": (0, -30), "c1": (0, 30)}),
    "wire": ("jelcol_wire.sym", {"N": (0, -30), "VSSA": (0, 30)}),
    "lvnmos": ("sg13g2_pr/sg13_lv_nmos.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "lvpmos": ("sg13g2_pr/sg13_lv_pmos.sym", {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}),
}


def mos(kind, name, w, l, d, g, s, b, ng=1, note=None):
    model = "sg13_lv_" + kind[2:] if kind.startswith("lv") else "sg13_hv_" + kind
    par = f"name={name} l={l}u w={w}u ng={ng} m=1 model={model} spiceprefix=X"
    return dict(kind=kind, par=par, pins=dict(D=d, G=g, S=s, B=b), note=note)


def cap(name, top, bottom, note=None, side=5.2):
    par = f"name={name} model=cap_cmim w={side}e-6 l={side}e-6 m=1 spiceprefix=X"
    return dict(kind="cap", par=par, pins=dict(c0=top, c1=bottom), note=note)


def wire(name, net, c, note=None):
    return dict(kind="wire", par=f"name={name} c={c}", pins=dict(N=net, VSSA="VSSA"), note=note)


def write(folder, cell, ports, groups, columns=8):
    """ports: list of (name, dir); groups: list of (label, [devices])."""
    out = [HDR, "G {}\nK {}\nV {}\nS {}\nE {}\n",
           "T {Typed out by scripts/leaf_schematics.py, edit the device list there} -200 -200 0 0 0.3 0.3 {}\n"]
    k = 0
    for i, (pname, pdir) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[pdir]
        out.append(f"C {{{sym}}} -200 {i * 30} 0 0 {{name=p{i + 1} lab={pname}}}\n")
    y0 = 0
    for label, devices in groups:
        out.append(f"T {{{label}}} 0 {y0 - 90} 0 0 0.3 0.3 {{}}\n")
        for j, dev in enumerate(devices):
            x = (j % columns) * 280
            y = y0 + (j // columns) * 200
            sym, pins = KIT[dev["kind"]]
            out.append(f"C {{{sym}}} {x} {y} 0 0 {{{dev['par']}}}\n")
            for pin, (px, py) in pins.items():
                k += 1
                flip = 0 if pin == "G" else 1
                out.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l{k} lab={dev['pins'][pin]}}}\n")
            if dev.get("note"):
                out.append(f"T {{{dev['note']}}} {x + 30} {y + 45} 0 0 0.2 0.2 {{}}\n")
        rows = (len(devices) + columns - 1) // columns
        y0 += rows * 200 + 160
    with open(os.path.join(folder, cell + ".sch"), "w") as f:
        f.write("".join(out))
    write_symbol(folder, cell, ports)


def write_symbol(folder, cell, ports):
    left = [p for p in ports if p[1] == "in"]
    right = [p for p in ports if p[1] != "in"]
    height = max(len(left), len(right)) * 20 + 20
    out = [HDR, "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n",
           "G {}\nV {}\nS {}\nE {}\n",
           f"L 4 -60 -20 60 -20 {{}}\nL 4 60 -20 60 {height - 20} {{}}\nL 4 60 {height - 20} -60 {height - 20} {{}}\nL 4 -60 {height - 20} -60 -20 {{}}\n"]
    ys = {}
    for i, p in enumerate(left):
        ys[p[0]] = ("L", i * 20)
    for i, p in enumerate(right):
        ys[p[0]] = ("R", i * 20)
    for name, pdir in ports:
        side, y = ys[name]
        x = -80 if side == "L" else 80
        edge = -60 if side == "L" else 60
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={pdir}}}\n")
        out.append(f"L 4 {x} {y} {edge} {y} {{}}\n")
        if side == "L":
            out.append(f"T {{{name}}} -55 {y - 6} 0 0 0.15 0.15 {{}}\n")
        else:
            out.append(f"T {{{name}}} 55 {y - 6} 0 1 0.15 0.15 {{}}\n")
    out.append(f"T {{@symname}} -40 {height - 15} 0 0 0.2 0.2 {{}}\nT {{@name}} -40 -40 0 0 0.2 0.2 {{}}\n")
    with open(os.path.join(folder, cell + ".sym"), "w") as f:
        f.write("".join(out))


def ota():
    ports = [("INN", "in"), ("INP", "in"), ("OUT", "out"), ("VBP", "in"), ("VBPC", "in"),
             ("VBN", "in"), ("VBNC", "in"), ("VDDA", "inout"), ("VSSA", "inout")]
    wp, lp, ngp = 80, 0.45, 16
    tail = [mos("pmos", f"MT{i}", 4, 2, "TAIL", "VBP", "VDDA", "VDDA",
                note="13 bias units, 65 uA" if i == 1 else None) for i in range(1, 14)]
    pair = [mos("pmos", "MINN", wp, lp, "FR", "INN", "TAIL", "TAIL", ngp,
                note="gm 380 uS at ss 105 C, about 85 fF on X"),
            mos("pmos", "MINP", wp, lp, "FL", "INP", "TAIL", "TAIL", ngp,
                note="body on source for headroom")]
    sinks = []
    for side in ("L", "R"):
        for i in range(1, 14):
            sinks.append(mos("nmos", f"MS{side}{i}", 4, 2, f"F{side}", "VBN", "VSSA", "VSSA",
                             note="load sink unit, 13 x 5 uA" if i == 1 else None))
    casc = []
    for side, drain in (("L", "ML"), ("R", "OUT")):
        for i in range(1, 7 + 1):
            casc.append(mos("nmos", f"MC{side}{i}", 4, 0.5, drain, "VBNC", f"F{side}", "VSSA",
                            note=f"load cascode unit, {7} in parallel" if i == 1 else None))
    wt, lt, ngt = 16, 1, 2
    wc, lc, ngc = 16, 0.5, 2
    top = [mos("pmos", "MPL", wt, lt, "PL", "ML", "VDDA", "VDDA", ngt, note="mirror, 32.5 uA, gate at the left cascode drain"),
           mos("pmos", "MPR", wt, lt, "PR", "ML", "VDDA", "VDDA", ngt, note="l=1u for mirror matching"),
           mos("pmos", "MQL", wc, lc, "ML", "VBPC", "PL", "VDDA", ngc, note="low-voltage cascode"),
           mos("pmos", "MQR", wc, lc, "OUT", "VBPC", "PR", "VDDA", ngc, note="output up to VDDA - 0.6 V")]
    write(OUT, "jelcol_ota", ports, [("tail", tail), ("input pair", pair), ("sinks", sinks),
                                     ("NMOS cascodes", casc), ("PMOS mirror", top)])

def bias():
    ports = [("IBIAS", "in"), ("VBN", "out"), ("VBNC", "out"), ("VBP", "out"), ("VBPC", "out"),
             ("VAE", "out"), ("VDDA", "inout"), ("VSSA", "inout")]
    ref = [mos("nmos", "MR1", 4, 2, "IBIAS", "IBIAS", "VSSA", "VSSA", note="input diode, sink unit"),
           mos("nmos", "MR2", 4, 2, "VBP", "IBIAS", "VSSA", "VSSA", note="5 uA"),
           mos("pmos", "MP1", 4, 2, "VBP", "VBP", "VDDA", "VDDA", note="tail unit diode, 5 uA"),
           mos("nmos", "MR3", 2, 2, "VBPC", "IBIAS", "VSSA", "VSSA", note="2.5 uA")]
    vbpc = [mos("pmos", "MP2", 1, 4, "VBPC", "VBPC", "VDDA", "VDDA",
                note="weak diode, mirror headroom")]
    vbn = [mos("pmos", "MP3", 4, 2, "VBN", "VBP", "VDDA", "VDDA", note="5 uA"),
           mos("nmos", "MN1", 4, 0.5, "VBN", "VBNC", "NB", "VSSA", note="load unit diode"),
           mos("nmos", "MN2", 4, 2, "NB", "VBN", "VSSA", "VSSA", note="sink unit")]
    vbnc = [mos("pmos", "MP4", 2, 2, "VBNC", "VBP", "VDDA", "VDDA", note="2.5 uA"),
            mos("nmos", "MN3", 1, 7, "VBNC", "VBNC", "VSSA", "VSSA",
                note="weak diode, 0.2 V sink margin")]
    vae = [mos("pmos", "MP5", 4, 2, "VAE", "VBP", "VDDA", "VDDA", note="5 uA"),
           mos("nmos", "MN4", 2, 0.5, "VAE", "VAE", "LV", "VSSA", note="follower replica, 10 uA density"),
           mos("pmos", "MP6", 1, 1.3, "VSSA", "VSSA", "LV", "LV",
               note="1.3 V level near zero TC")]
    wires = [wire("xw1", "NB", "2f"), wire("xw2", "LV", "2f")]
    write(OUT, "jelcol_bias", ports, [("reference", ref), ("VBPC", vbpc), ("VBN", vbn),
                                      ("VBNC", vbnc), ("VAE", vae), ("wire loads", wires)])


def sampler():
    ports = [("COL", "inout"), ("B", "inout"), ("VM", "in"), ("CLAMP", "in"), ("CLAMPB", "in"),
             ("XFER", "in"), ("XFERB", "in"), ("VDDA", "inout"), ("VSSA", "inout")]
    cs = [cap(f"CS{i}", "A", "COL", note="C_S, 22 units, bottom plate on the column line" if i == 1 else None)
          for i in range(1, 23)]
    cs.append(cap("CST", "A", "COL", note="fractional unit, trims k to 0.800", side=2.2))
    sw = [mos("nmos", "MCN", 1, 0.45, "A", "CLAMP", "VM", "VSSA", note="clamp gate"),
          mos("pmos", "MCP", 2, 0.45, "A", "CLAMPB", "VM", "VDDA", note="carries A above 2.2 V"),
          mos("nmos", "MXN", 1, 0.45, "B", "XFER", "A", "VSSA", note="transfer gate"),
          mos("pmos", "MXP", 2, 0.45, "B", "XFERB", "A", "VDDA", note="twice the NMOS, cancels its charge at VM")]
    write(OUT, "jelcol_sampler", ports, [("sampling capacitor", cs), ("switches", sw)])

def array():
    ports = [("B", "inout"), ("X", "inout"), ("OUT", "inout"), ("VAMP", "in"), ("AZ", "in"), ("AZB", "in"),
             ("AZF", "in"), ("AZFB", "in"), ("AMPF", "in"), ("AMPFB", "in"), ("G4", "in"), ("G4B", "in"),
             ("VDDA", "inout"), ("VSSA", "inout")]
    cin = [cap(f"CI{i}", "X", "B", note="C_in, 5 units" if i == 1 else None) for i in range(1, 6)]
    cf = [cap("CF1", "X", "F", note="C_f at gain 4")] + \
         [cap(f"CF{i}", "X", "F2", note="joins C_f at gain 1" if i == 2 else None) for i in range(2, 5)]
    gain = [mos("nmos", "MG1N", 1, 0.45, "F2", "G4B", "F", "VSSA", note="F2 to F at gain 1"),
            mos("pmos", "MG1P", 2, 0.45, "F2", "G4", "F", "VDDA", note="passes F up to the rail"),
            mos("nmos", "MG4N", 0.5, 0.45, "F2", "G4", "X", "VSSA", note="shorts the three units at gain 4, carries no signal current")]
    reset = [mos("nmos", "MAZ", 0.6, 0.45, "X", "AZ", "OUT", "VSSA", note="small, its charge lands on X"),
             mos("nmos", "MAZD", 0.6 / 2, 0.45, "X", "AZB", "X", "VSSA", note="half-size dummy"),
             mos("nmos", "MFN", 1, 0.45, "F", "AZF", "VAMP", "VSSA", note="F held at VAMP"),
             mos("pmos", "MFP", 1, 0.45, "F", "AZFB", "VAMP", "VDDA", note="its charge lands on F, which is driven later"),
             mos("nmos", "MAN", 4, 0.45, "F", "AMPF", "OUT", "VSSA", note="feedback path, kept wide"),
             mos("pmos", "MAP", 8, 0.45, "F", "AMPFB", "OUT", "VDDA", note="carries F above 2 V")]
    write(OUT, "jelcol_array", ports, [("input array", cin), ("feedback array", cf), ("gain switches", gain),
                                       ("reset and plate switches", reset)])


def pixel():
    ports = [("PD", "in"), ("COL", "inout"), ("RSTB", "in"), ("SEL", "in"), ("VDDA", "inout"), ("VSSA", "inout")]
    devices = [mos("pmos", "M1", 0.5, 1.0, "PD", "RSTB", "VDDA", "VDDA",
                   note="reset, hard reset to the full VDDA, long to cut its hot leakage and mismatch"),
               mos("nmos", "M2", 2, 0.6, "VDDA", "PD", "FOLLOWER", "VSSA",
                   note="follower, column tau near 36 ns into 2.9 pF, 1.8 V reset read at ss"),
               mos("nmos", "M3", 8, 0.45, "FOLLOWER", "SEL", "COL", "VSSA",
                   note="row select, its gate stops at VDDA, so wide to keep the swing linear")]
    storage = [cap("CPD", "PD", "VSSA", side=5.0,
                   note="38 fF on PD, keeps the reset kick and select coupling near VDDA when hot")]
    wires = [wire("xw1", "SEL", "4f", note="row line segments"), wire("xw2", "RSTB", "4f"),
             wire("xw3", "FOLLOWER", "1f")]
    write(OUT, "jelcol_pixel", ports, [("pixel", devices), ("storage capacitor", storage), ("wire loads", wires)])


def load():
    ports = [("COL", "inout"), ("VBN", "in"), ("VBNC", "in"), ("VAE", "in"), ("AE", "in"), ("AEB", "in"),
             ("VDDA", "inout"), ("VSSA", "inout")]
    sink = [mos("nmos", "M1", 4, 0.5, "COL", "VBNC", "SINK1", "VSSA", note="cascode unit, mirrored by the bias block"),
            mos("nmos", "M2", 4, 2, "SINK1", "VBN", "VSSA", "VSSA", note="sink unit, 5 uA"),
            mos("nmos", "M3", 4, 0.5, "COL", "VBNC", "SINK2", "VSSA"),
            mos("nmos", "M4", 4, 2, "SINK2", "VBN", "VSSA", "VSSA")]
    floor = [mos("nmos", "M5", 4, 0.5, "VDDA", "FLOOR", "COL", "VSSA", note="anti-eclipse follower, replica in the bias block"),
             mos("nmos", "M6", 1, 0.45, "VAE", "AE", "FLOOR", "VSSA", note="gate switch from VAE, no current"),
             mos("pmos", "M7", 1, 0.45, "FLOOR", "AEB", "VAE", "VDDA"),
             mos("nmos", "M8", 0.5, 0.45, "FLOOR", "AEB", "VSSA", "VSSA", note="gate pull-down while AE is off")]
    wires = [wire("xw1", "SINK1", "1f"), wire("xw2", "SINK2", "1f"), wire("xw3", "FLOOR", "2f")]
    write(OUT, "jelcol_load", ports, [("cascoded sink, two units", sink), ("anti-eclipse floor", floor),
                                      ("wire loads", wires)])


def ls():
    ports = [("IN", "in"), ("OUT", "out"), ("OUTB", "out"), ("VDDL", "inout"), ("VDDA", "inout"), ("VSSA", "inout")]
    inverter = [mos("lvpmos", "M1", 1, 0.13, "INB", "IN", "VDDL", "VDDL", note="input inverter on VDDL"),
                mos("lvnmos", "M2", 0.5, 0.13, "INB", "IN", "VSSA", "VSSA")]
    latch = [mos("nmos", "M3", 4, 0.45, "HIGHB", "IN", "VSSA", "VSSA",
                 note="pull-downs 4u, switch with a 1.08 V gate against 3.6 V at ss -40 C"),
             mos("nmos", "M4", 4, 0.45, "HIGH", "INB", "VSSA", "VSSA"),
             mos("pmos", "M5", 0.5, 1, "HIGHB", "HIGH", "VDDA", "VDDA", note="weak cross-coupled pull-ups"),
             mos("pmos", "M6", 0.5, 1, "HIGH", "HIGHB", "VDDA", "VDDA")]
    drivers = [mos("pmos", "M7", 2, 0.45, "OUT", "HIGHB", "VDDA", "VDDA", note="drives a 100 fF phase line"),
               mos("nmos", "M8", 1, 0.45, "OUT", "HIGHB", "VSSA", "VSSA"),
               mos("pmos", "M9", 2, 0.45, "OUTB", "HIGH", "VDDA", "VDDA"),
               mos("nmos", "M10", 1, 0.45, "OUTB", "HIGH", "VSSA", "VSSA")]
    wires = [wire("xw1", "INB", "1f"), wire("xw2", "HIGH", "2f"), wire("xw3", "HIGHB", "2f")]
    write(OUT, "jelcol_ls", ports, [("input inverter", inverter), ("latch", latch), ("output drivers", drivers),
                                    ("wire loads", wires)])


CELLS = {"jelcol_pixel": pixel, "jelcol_load": load, "jelcol_sampler": sampler, "jelcol_ota": ota,
         "jelcol_array": array, "jelcol_ls": ls, "jelcol_bias": bias}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="xschem")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    args = parser.parse_args()
    global OUT
    OUT = args.out
    os.makedirs(OUT, exist_ok=True)
    for cell in args.cells:
        if cell not in CELLS:
            sys.exit(f"leaf_schematics: no cell {cell}")
        CELLS[cell]()


if __name__ == "__main__":
    main()
