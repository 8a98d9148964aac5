"""Type out an xschem schematic of kit devices joined by net labels.

Used by the scripts that write a regular leaf cell (tools/gen_*.py). Every
device is placed unrotated with a lab_pin on each of its pins, at the pin
positions of the IHP SG13G2 xschem symbols; ports are ipin/opin/iopin
symbols whose order in the file is the subcircuit's port order.
"""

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

    def _label(self, x, y, net):
        self.nlab += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.nlab} lab={net}}}")

    def text(self, s, x, y, size=0.2):
        if "{" in s or "}" in s:
            raise ValueError("braces in a text object")
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def port(self, kind, net, x, y):
        if kind not in ("ipin", "opin", "iopin"):
            raise ValueError(kind)
        self.npin += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.npin} lab={net}}}")

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng=1):
        """One MOS of the kit (kind 'n' or 'p'), w and l in um, ng fingers.

        With ng fingers of w/ng each, the drain has ng//2 strips (one for ng=1)
        and the source the rest; every strip is counted as an end strip (an
        over-estimate of the inner ones)."""
        self._name(name)
        model, pins = ("sg13_lv_nmos", NMOS_PINS) if kind == "n" else ("sg13_lv_pmos", PMOS_PINS)
        wf = w / ng
        nd = max(ng // 2, 1) if ng % 2 == 0 else (ng + 1) // 2
        ns = ng // 2 + 1 if ng % 2 == 0 else (ng + 1) // 2
        a1, p1 = junction(wf)
        j = (f"as={fmt(ns * a1)}p ad={fmt(nd * a1)}p ps={fmt(ns * p1)}u pd={fmt(nd * p1)}u")
        self.lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={fmt(l)}u w={fmt(w)}u ng={ng} m=1 "
            f"model={model} spiceprefix=X\n"
            f"format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m {j}\"}}")
        for pin, net in (("D", d), ("G", g), ("S", s), ("B", b)):
            dx, dy = pins[pin]
            self._label(x + dx, y + dy, net)

    def cmim(self, name, x, y, plus, minus, w, l):
        """One cap_cmim, w and l in um; PLUS is the top plate."""
        self._name(name)
        self.lines.append(
            f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim "
            f"w={fmt(w)}e-6 l={fmt(l)}e-6 m=1 spiceprefix=X}}")
        for pin, net in (("PLUS", plus), ("MINUS", minus)):
            dx, dy = CAP_PINS[pin]
            self._label(x + dx, y + dy, net)

    def cpar(self, name, x, y, plus, minus, c_ff):
        """An estimated wire load: the kit's cparasitic, c_ff in fF."""
        self._name(name)
        self.lines.append(
            f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic "
            f"C={fmt(c_ff)}f spiceprefix=X}}")
        for pin, net in (("PLUS", plus), ("MINUS", minus)):
            dx, dy = CAP_PINS[pin]
            self._label(x + dx, y + dy, net)

    def write(self, path):
        head = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        with open(path, "w") as f:
            f.write("\n".join(head) + "\n")
            f.write(f"T {{{self.header}}} 0 -800 0 0 0.3 0.3 {{}}\n")
            f.write("\n".join(self.lines) + "\n")
