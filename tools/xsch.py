"""Type out an xschem schematic of kit devices joined by wires."""

# pin offsets from the instance origin of the unrotated kit symbols
NMOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_PINS = {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}
CAP_PINS = {"PLUS": (0, -30), "MINUS": (0, 30)}

END_DIFF_UM = 0.34   # length of an end diffusion (contacted)


def fmt(x):
    """A number in SPICE form without trailing noise: 0.204 -> '0.204'."""
    return f"{x:.6g}"


def junction(w_um):
    """as/ad (um2) and ps/pd (um) of one end diffusion of a width w_um."""
    return w_um * END_DIFF_UM, 2.0 * (w_um + END_DIFF_UM)


def place(pins, x, y, rot, flip):
    """Absolute pin positions of a symbol at (x, y) with xschem's rot and flip."""
    out = {}
    for name, (px, py) in pins.items():
        if flip:
            px = -px
        for _ in range(rot):
            px, py = -py, px
        out[name] = (x + px, y + py)
    return out


class Schematic:
    """An xschem schematic built line by line."""

    def __init__(self, header):
        self.header = header
        self.lines = []
        self.nlab = 0
        self.npin = 0
        self.names = set()

    def _name(self, name):
        if name in self.names:
            raise ValueError(f"duplicate instance name {name}")
        self.names.add(name)

    def wire(self, x1, y1, x2, y2, net):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"diagonal wire on {net}")
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def path(self, points, net):
        """Wires through a list of corner points."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wire(x1, y1, x2, y2, net)

    def label(self, x, y, net, rot=0):
        """A lab_pin: text to the left of (x, y) with rot 0, to the right with rot 2."""
        self.nlab += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} 0 {{name=l{self.nlab} lab={net}}}")

    def netname(self, x, y, net, rot=0):
        """A lab_wire: names the wire it sits on."""
        self.nlab += 1
        self.lines.append(f"C {{lab_wire.sym}} {x} {y} {rot} 0 {{name=l{self.nlab} lab={net}}}")

    def text(self, s, x, y, size=0.2, flip=0):
        if "{" in s or "}" in s:
            raise ValueError("braces in a text object")
        self.lines.append(f"T {{{s}}} {x} {y} 0 {flip} {size} {size} {{}}")

    def port(self, kind, net, x, y, rot=0, flip=0):
        if kind not in ("ipin", "opin", "iopin"):
            raise ValueError(kind)
        self.npin += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} {rot} {flip} {{name=p{self.npin} lab={net}}}")

    def mos(self, kind, name, x, y, w, l, ng=1, rot=0, flip=0):
        """One MOS of the kit (kind 'n' or 'p'), w and l in um, ng fingers.

        Returns the pin positions (D, G, S, B). With ng fingers of w/ng each,
        the drain has ng//2 strips (one for ng=1) and the source the rest;
        every strip is counted as an end strip (an over-estimate of the inner
        ones)."""
        self._name(name)
        model, pins = ("sg13_lv_nmos", NMOS_PINS) if kind == "n" else ("sg13_lv_pmos", PMOS_PINS)
        wf = w / ng
        nd = max(ng // 2, 1) if ng % 2 == 0 else (ng + 1) // 2
        ns = ng // 2 + 1 if ng % 2 == 0 else (ng + 1) // 2
        a1, p1 = junction(wf)
        j = (f"as={fmt(ns * a1)}p ad={fmt(nd * a1)}p ps={fmt(ns * p1)}u pd={fmt(nd * p1)}u")
        self.lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} {rot} {flip} {{name={name} l={fmt(l)}u w={fmt(w)}u ng={ng} m=1 "
            f"model={model} spiceprefix=X\n"
            f"format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m {j}\"}}")
        return place(pins, x, y, rot, flip)

    def cmim(self, name, x, y, w, l, flip=0):
        """One cap_cmim, w and l in um; PLUS is the top plate. Returns its pins."""
        self._name(name)
        self.lines.append(
            f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 {flip} {{name={name} model=cap_cmim "
            f"w={fmt(w)}e-6 l={fmt(l)}e-6 m=1 spiceprefix=X}}")
        return place(CAP_PINS, x, y, 0, flip)

    def cpar(self, name, x, y, c_ff, flip=0):
        """An estimated wire load: the kit's cparasitic, c_ff in fF. Returns its pins."""
        self._name(name)
        self.lines.append(
            f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 {flip} {{name={name} model=cparasitic "
            f"C={fmt(c_ff)}f spiceprefix=X}}")
        return place(CAP_PINS, x, y, 0, flip)

    def write(self, path, x=0, y=-800):
        head = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        with open(path, "w") as f:
            f.write("\n".join(head) + "\n")
            f.write(f"T {{{self.header}}} {x} {y} 0 0 0.3 0.3 {{}}\n")
            f.write("\n".join(self.lines) + "\n")
