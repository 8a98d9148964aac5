#!/usr/bin/env python3
import math
import os
import sys

T0 = 5e-9            # first slot's start (CLK rise)
PER = 20e-9          # slot length: 50 MS/s
TR = 100e-12         # pin edges
TV = 1.0e-9          # IN and THR valid from CLK rise + 1.0 ns (t_V)
BP_STEP = 0.2e-9     # solver breakpoints through each decision
BP_SPAN = 3e-9
TRIM_CODE = 16       # mid code: TRIM4 = 1
W_MIXED = 0xB26D     # the mixed pattern (bit i = row i)
# Kickback with selected rows that store 0 (review_kickw0's case): pairs of
# (IN, T), the first at -0.5 step, the second at +0.5 step.
W_KICK0 = 0x00FF
KICK_W0 = ((0xFFFF, 8), (0xFFFF, 7), (0xFF00, 0), (0xFF01, 0))
DOUT_VALID = 2.5e-9  # DOUT valid after CLK fall (the plan, section 2)
LATE = 19.9e-9       # second sample: before the next strobe
ROWS_PER_SLOT = 8    # writes: 2.2 ns a row (WD, then WWL for 1.5 ns)
WSTEP = 2.2e-9
TMAX = 1e-9          # largest time step: the edges set the step, not tstep
RAMP = 3e-9          # supplies rise from 0 over this time, before the first slot at 5 ns
RAMP_STEP = 50e-12   # ... in steps this short, so the solver takes no long step there

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class CheckError(Exception):
    """A log that cannot be judged (missing, garbled, incomplete)."""


def expected(n, t):
    """DOUT of an exact column: 1 when N = popcount(IN & W) >= T + 1."""
    if not (0 <= n <= 16 and 0 <= t <= 15):
        raise ValueError("N in 0..16 and T in 0..15, got N=%r T=%r" % (n, t))
    return 1 if n >= t + 1 else 0


def popcount(x):
    return bin(x & 0xFFFF).count("1")


def ones(n, rot):
    """N ones on IN, rotated by rot rows (so every row takes part)."""
    x = (1 << n) - 1
    rot %= 16
    return ((x << rot) | (x >> (16 - rot))) & 0xFFFF


def near_threshold_cases():
    """Every N in 0..16 against T = N and T = N - 1, 0 <= T <= 15: 32."""
    cases = []
    for n in range(17):
        for t in (n, n - 1):
            if 0 <= t <= 15:
                cases.append((n, t))
    return cases


# A slot is a dict: kind 'compute' (IN, THR, check, label) or 'write'
# (rows: list of (row, wd)), with W the weights after it.

def _write_slots(w_new, w_now):
    """Rows whose weight changes, eight a slot; every row when w_now is None."""
    rows = [(r, (w_new >> r) & 1) for r in range(16)
            if w_now is None or (w_new >> r) & 1 != (w_now >> r) & 1]
    slots = []
    for i in range(0, len(rows), ROWS_PER_SLOT):
        slots.append({"kind": "write", "rows": rows[i:i + ROWS_PER_SLOT]})
    return slots


def sequence(part="column"):
    """The slots of the main-function sequence.

    part = 'column': the whole sequence; 'power': warm-up, all ones written,
    the 64 back-to-back decisions; 'kickback': warm-up, all ones, then
    N = T and T + 1 for T = 0, 8, 15, then rows 8 to 15 cleared and the
    pairs of KICK_W0, where selected rows store 0."""
    s = [{"kind": "compute", "IN": 0, "THR": 0, "check": False, "label": "warm-up"}]
    if part == "column":
        s += _write_slots(W_MIXED, None)
        for r in range(16):
            s.append({"kind": "compute", "IN": 1 << r, "THR": 0, "check": True,
                      "label": "readback row %d" % r})
        n = popcount(W_MIXED)
        for t in (n, n - 1):
            s.append({"kind": "compute", "IN": 0xFFFF, "THR": t, "check": True,
                      "label": "mixed pattern"})
        s += _write_slots(0x00FF, None)
        # the first two are P1's case: rows 8 to 15 selected with W = 0
        for inp, t in ((0xFF00, 15), (0xFFFF, 8), (0xFFFF, 7), (0xFF00, 0), (0x0F0F, 3), (0x0F0F, 4)):
            s.append({"kind": "compute", "IN": inp, "THR": t, "check": True,
                      "label": "W = 0x00FF"})
    s += _write_slots(0xFFFF, None)
    if part in ("column", "power"):
        for k, (n, t) in enumerate(near_threshold_cases()):
            exc = (16, 0) if expected(n, t) == 0 else (0, 15)
            s.append({"kind": "compute", "IN": ones(exc[0], 5 * k), "THR": exc[1],
                      "check": True, "label": "full-scale excursion"})
            s.append({"kind": "compute", "IN": ones(n, 3 * k + 1), "THR": t,
                      "check": True, "label": "near threshold"})
    elif part == "ctrl":
        for inp, t in ((0xFFFF, 15), (0x0000, 0), (0x5A5A, 7)):
            s.append({"kind": "compute", "IN": inp, "THR": t, "check": True,
                      "label": "phases"})
    elif part == "kickback":
        for t in (0, 8, 15):
            for n in (t, t + 1):
                s.append({"kind": "compute", "IN": ones(n, t), "THR": t,
                          "check": True, "label": "kickback"})
        s += _write_slots(W_KICK0, 0xFFFF)
        for inp, t in KICK_W0:
            s.append({"kind": "compute", "IN": inp, "THR": t, "check": True,
                      "label": "kickback, selected rows with W = 0"})
    else:
        raise ValueError(part)
    # weights after each slot, and N of each compute slot
    w = None
    for sl in s:
        if sl["kind"] == "write":
            w = 0 if w is None else w
            for r, b in sl["rows"]:
                w = (w & ~(1 << r)) | (b << r)
        else:
            sl["W"] = w
            sl["N"] = None if w is None else popcount(sl["IN"] & w)
            if sl["check"] and sl["N"] is None:
                raise ValueError("a judged cycle before any write")
    return s


# ------------------------------------------------------------------ decks

def _pin_events(slots, trim_pins=True):
    """Per pin, the list of (time, level) changes; levels 0/1."""
    ev = {}

    def put(pin, t, v):
        ev.setdefault(pin, []).append((t, v))

    pins = (["CLK", "WE", "WD"] + ["IN%d" % i for i in range(16)]
            + ["THR%d" % i for i in range(4)] + ["WWL%d" % i for i in range(16)])
    if trim_pins:
        pins += ["TEST"] + ["TRIM%d" % i for i in range(5)]
    for p in pins:
        put(p, 0.0, 0)
    if trim_pins:
        for i in range(5):
            put("TRIM%d" % i, 0.0, (TRIM_CODE >> i) & 1)
    for k, sl in enumerate(slots):
        tk = T0 + k * PER
        if sl["kind"] == "compute":
            # IN, THR for this cycle: launched at CLK rise and complete at
            # t_V, the latest that the pin contract allows (P4)
            tset = tk + TR / 2 + TV - TR
            for i in range(16):
                put("IN%d" % i, tset, (sl["IN"] >> i) & 1)
            for i in range(4):
                put("THR%d" % i, tset, (sl["THR"] >> i) & 1)
            put("CLK", tk, 1)
            put("CLK", tk + PER / 2, 0)
        else:
            put("WE", tk + 0.3e-9, 1)
            for j, (r, b) in enumerate(sl["rows"]):
                put("WD", tk + 0.5e-9 + WSTEP * j, b)
                put("WWL%d" % r, tk + 0.8e-9 + WSTEP * j, 1)
                put("WWL%d" % r, tk + 2.3e-9 + WSTEP * j, 0)
            put("WE", tk + 18.5e-9, 0)
    out = {}
    for p, lst in ev.items():
        lst.sort(key=lambda x: x[0])
        pts, last = [], None
        for t, v in lst:
            if t == 0.0:
                last = v
                pts = [(0.0, v)]
                continue
            if v == last:
                continue
            pts.append((t, last))
            pts.append((t + TR, v))
            last = v
        out[p] = pts
    return out


def _with_strobe_breakpoints(pts):
    """CLK's points with flat ones at the low level, every BP_STEP for
    BP_SPAN after each fall."""
    out = []
    for i, (t, v) in enumerate(pts):
        out.append((t, v))
        if i > 0 and v == 0 and pts[i - 1][1] == 1:
            nxt = pts[i + 1][0] if i + 1 < len(pts) else None
            for k in range(1, int(round(BP_SPAN / BP_STEP)) + 1):
                tb = t + k * BP_STEP
                if nxt is None or tb < nxt - 1e-12:
                    out.append((tb, 0))
    return out


def _fmt_t(t):
    # to the picosecond: edges 100 ps apart stay apart past 1 us
    return "%.3fn" % (t * 1e9)


def _pwl_lines(pin, pts):
    lvl = lambda v: "{vdd}" if v else "0"
    items = ["%s %s" % (_fmt_t(t), lvl(v)) for t, v in pts]
    lines = ["v%s %s_s 0 pwl(" % (pin.lower(), pin)]
    row = []
    for it in items:
        row.append(it)
        if len(row) == 8:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    lines.append("+ )")
    lines.append("r%s %s_s %s 200" % (pin.lower(), pin, pin))
    return lines


PORTS = (["CLK"] + ["IN%d" % i for i in range(16)] + ["WWL%d" % i for i in range(16)]
         + ["WD", "WE"] + ["THR%d" % i for i in range(4)]
         + ["TRIM%d" % i for i in range(5)] + ["TEST", "DOUT"])


def _head(title, slots, split, trim_pins=True, reltol=None):
    L = [title,
         "* generated by benches/column_check.py",
         "",
         ".include " + STDCELLS,
         ".include $ROOT/spice/lirmac_ctrl.spice",
         ".include $ROOT/spice/lirmac_column.spice",
         ".include $ROOT/spice/lirmac.spice",
         "",
         "* KLU, because Sparse's refactoring took over half of a run at ss, -40 C.",
         ".options klu",
         ""]
    if reltol is not None:
        L += ["* reltol %s in place of the configuration's 1e-4: the same figures, in" % reltol,
              "* two thirds of the time (design note L11).",
              ".options reltol=%s" % reltol,
              ""]
    L += [
         "* SUPPLIES",
         "* They rise from 0 in 50 ps steps, so the operating point is that of a",
         "* powered-down macro and the solver's step stays short while the logic",
         "* settles. A straight ramp stopped with 'timestep too small' on VDD."]
    n = int(round(RAMP / RAMP_STEP))

    def ramp(v):
        pts = ["%s {%s*%.4f}" % (_fmt_t(k * RAMP_STEP), v.strip("{}"), k / n) for k in range(n + 1)]
        rows = [" ".join(pts[i:i + 6]) for i in range(0, len(pts), 6)]
        return "pwl(\n+ " + "\n+ ".join(rows) + "\n+ )"
    if split:
        L += ["vsup vdd_s 0 " + ramp("{vdd}"), "rsup vdd_s VDD 1", "cdec VDD 0 10p",
              "vsupl vddl_s 0 " + ramp("{vdd}"), "rsupl vddl_s VDDL 1", "cdecl VDDL 0 10p"]
    else:
        L += ["vsup vdd_s 0 " + ramp("{vdd}"), "rsup vdd_s VDD 1", "cdec VDD 0 10p"]
    L += ["vcms vcm_s 0 " + ramp("{vcm}"), "rcms vcm_s VCM 500", "", "* PINS"]
    L += ["* CLK's PWL has flat points every 0.2 ns for 3 ns after each fall. They are",
          "* breakpoints, so the solver's step stays short while the latch",
          "* regenerates: with none there, runs at ss, -40 C stopped with 'timestep",
          "* too small' in a decision (design note L12)."]
    for p, pts in sorted(_pin_events(slots, trim_pins).items()):
        if p == "CLK":
            pts = _with_strobe_breakpoints(pts)
        L += _pwl_lines(p, pts)
    if not trim_pins:
        L += [".param test=0 t0=0 t1=0 t2=0 t3=0 t4=0",
              "vtest TEST_s 0 {test*vdd}", "rtest TEST_s TEST 200"]
        for i in range(5):
            L += ["vtrim%d TRIM%d_s 0 {t%d*vdd}" % (i, i, i), "rtrim%d TRIM%d_s TRIM%d 200" % (i, i, i)]
    L += ["", "* MACRO"]
    ports = " ".join(PORTS)
    if split:
        L += ["xdut VDD VDDL 0 VCM " + ports + " lirmac_split"]
    else:
        L += ["xdut VDD 0 VCM " + ports + " lirmac"]
    L += ["cdout DOUT 0 10f", ""]
    return L


def _tfall(k):
    return T0 + k * PER + PER / 2


def column_deck():
    slots = sequence("column")
    L = _head("lirmac column: main function of the whole macro at 50 MS/s", slots, False, reltol="3e-4")
    judged = [(k, s) for k, s in enumerate(slots) if s["kind"] == "compute" and s["check"]]
    tend = _tfall(len(slots) - 1) + PER
    L += [".tran 20p %s 0 %s" % (_fmt_t(tend), _fmt_t(TMAX)),
          ".control",
          "set num_threads=1",
          "save v(xdut.xm.sum) v(xdut.xm.ref) v(dout) v(xdut.xm.xctrl.fb) v(vdd)",
          "run"]
    L += _judge_lines(judged)
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def _judge_lines(judged):
    """Control lines that echo each judged cycle of the column sequence."""
    return ["compose kk values " + " ".join(str(k) for k, _ in judged),
            "compose nn values " + " ".join(str(s["N"]) for _, s in judged),
            "compose tt values " + " ".join(str(s["THR"]) for _, s in judged),
            "compose tf values " + " ".join("%.6e" % _tfall(k) for k, _ in judged),
            "echo \"sched %d\"" % len(judged),
            "let i = 0",
            "while i < length(tf)",
            "  let q_ts = tf[i]",
            "  let q_te = tf[i] + %.4e" % DOUT_VALID,
            "  let q_tl = tf[i] + %.4e" % LATE,
            "  let q_tw = tf[i] + 9.8e-9",
            "  let q_k = kk[i]",
            "  let q_n = nn[i]",
            "  let q_t = tt[i]",
            "  let q_vr = 1e9",
            "  let q_vs = 1e9",
            "  let q_de = 1e9",
            "  let q_dl = 1e9",
            "  let q_fb = 1e9",
            "  let q_vd = 1e9",
            "  meas tran q_vr find v(xdut.xm.ref) at=$&q_ts",
            "  meas tran q_vs find v(xdut.xm.sum) at=$&q_ts",
            "  meas tran q_vd find v(vdd) at=$&q_ts",
            "  meas tran q_de find v(dout) at=$&q_te",
            "  meas tran q_dl find v(dout) at=$&q_tl",
            "  meas tran q_fb max v(xdut.xm.xctrl.fb) from=$&q_ts to=$&q_tw",
            "  echo \"cyc $&q_k $&q_n $&q_t $&q_vr $&q_vs $&q_de $&q_dl $&q_fb $&q_vd\"",
            "  let i = i + 1",
            "end"]


def column_trimmed_deck():
    """The column sequence on one mismatch sample, with the trim code found
    first on the same draw: the 5-bit sign search in TEST at 1.2 V and 27 C
    (the die's own process corner), one decision a bit at the third strobe
    of a short run, then the whole sequence at the corner's supply and
    temperature with TEST off and that code."""
    warm = {"kind": "compute", "IN": 0, "THR": 0, "check": False, "label": "warm-up"}
    slots = [dict(warm), dict(warm)] + sequence("column")
    for sl in slots[:2]:
        sl["W"], sl["N"] = None, None
    L = _head("lirmac column_trimmed: the column on one mismatch sample after its own trim",
              slots, False, trim_pins=False)
    L += ["* the corner's supply, read back before the search changes it",
          "vrow vrow_n 0 {vdd}", "rrow vrow_n 0 1meg", ""]
    judged = [(k, s) for k, s in enumerate(slots) if s["kind"] == "compute" and s["check"]]
    tend = _tfall(len(slots) - 1) + PER
    t_search = T0 + 3 * PER
    t_read = _tfall(2) + DOUT_VALID

    def set_code(var):
        out = []
        for i in range(5):
            out += ["let q_b = floor($%s / %d) - 2 * floor($%s / %d)" % (var, 2 ** i, var, 2 ** (i + 1)),
                    "alterparam t%d = $&q_b" % i]
        return out

    # Loop state is kept in shell variables, because each run starts a new
    # plot and the vectors of the last one are not seen from it.
    L += [".control",
          "set num_threads=1",
          "set q_temp = $temp",
          "tran 100p 1n",
          "let q_v = v(vrow_n)[0]",
          "set q_vrow = \"$&q_v\"",
          "",
          "* TRIM SEARCH",
          "alterparam vdd = 1.2",
          "alterparam test = 1",
          "set q_code = 0",
          "set q_w = 16",
          "repeat 5",
          "  let q_t = $q_code + $q_w",
          "  set q_try = \"$&q_t\""]
    L += ["  " + x for x in set_code("q_try")]
    L += ["  reset",
          "  option temp=27",
          "  save v(dout)",
          "  tran 20p %s 0 %s" % (_fmt_t(t_search), _fmt_t(TMAX)),
          "  let q_d = -1",
          "  meas tran q_d find v(dout) at=%.6e" % t_read,
          "  if q_d < -0.5",
          "    echo \"column_trimmed: no decision at code $q_try\"",
          "    quit 1",
          "  end",
          "  echo \"search code $q_try dout $&q_d\"",
          "  if q_d > 0.6",
          "    set q_code = $q_try",
          "  end",
          "  let q_h = $q_w / 2",
          "  set q_w = \"$&q_h\"",
          "end",
          "echo \"trim_code = $q_code\"",
          "",
          "* COLUMN AT THE CORNER",
          "alterparam vdd = $q_vrow",
          "alterparam test = 0"]
    L += set_code("q_code")
    L += ["reset",
          "option temp=$q_temp",
          "save v(xdut.xm.sum) v(xdut.xm.ref) v(dout) v(xdut.xm.xctrl.fb) v(vdd)",
          "tran 20p %s 0 %s" % (_fmt_t(tend), _fmt_t(TMAX))]
    L += _judge_lines(judged)
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def power_deck():
    slots = sequence("power")
    first = next(k for k, s in enumerate(slots) if s["kind"] == "compute" and s["check"])
    t1 = T0 + first * PER
    t2 = T0 + len(slots) * PER
    L = _head("lirmac power: mean power over the main-function sequence", slots, True, reltol="3e-4")
    L += [".tran 20p %s 0 %s" % (_fmt_t(t2), _fmt_t(TMAX)),
          ".control",
          "set num_threads=1",
          "save vsup#branch vsupl#branch vcms#branch v(vdd_s) v(vcm_s)",
          "run",
          "let q_pv = -1e6 * v(vdd_s) * vsup#branch",
          "let q_pl = -1e6 * v(vdd_s) * vsupl#branch",
          "let q_pc = -1e6 * v(vcm_s) * vcms#branch",
          "let q_iv = 1e9",
          "let q_il = 1e9",
          "let q_ic = 1e9",
          "meas tran q_iv avg q_pv from=%.6e to=%.6e" % (t1, t2),
          "meas tran q_il avg q_pl from=%.6e to=%.6e" % (t1, t2),
          "meas tran q_ic avg q_pc from=%.6e to=%.6e" % (t1, t2),
          "if q_iv > 1e8 or q_il > 1e8 or q_ic > 1e8",
          "  echo \"power: a measure failed; no figure\"",
          "else",
          "  let q_tot = q_iv + q_il + q_ic",
          "  let q_ana = q_iv + q_ic",
          "  echo \"power_uw = $&q_tot\"",
          "  echo \"power_analog_uw = $&q_ana\"",
          "  echo \"power_ctrl_uw = $&q_il\"",
          "  echo \"power_vcm_uw = $&q_ic\"",
          "end",
          ".endc",
          ".end"]
    return "\n".join(L) + "\n"


def ctrl_deck():
    """Phase order of the control logic on the macro, with PHE against t_V,
    DOUT of each decision, and the fallback time of a second copy whose
    comparator never decides."""
    slots = sequence("ctrl")
    judged = [(k, s) for k, s in enumerate(slots) if s["kind"] == "compute" and s["check"]]
    L = _head("lirmac ctrl: phase gaps, PHE against t_V and the fallback time", slots, False,
              reltol="3e-4")
    fb_ports = (["CLK"] + ["0"] * 20 + ["0", "0", "0", "VDD", "VDD"]
                + ["fb_rwl%d" % i for i in range(16)] + ["fb_te%d" % i for i in range(4)]
                + ["fb_teh", "fb_phs", "fb_phsb", "fb_phb", "fb_phbb", "fb_clkc", "fb_tst",
                   "fb_bl", "fb_blb", "fb_dout", "VDD", "0"])
    L += ["* FALLBACK COPY",
          "* OUTP and OUTN held high: no decision, so only the fallback ends the cycle.",
          "xfb " + " ".join(fb_ports) + " lirmac_ctrl",
          "cfbclkc fb_clkc 0 20f",
          ""]
    tend = _tfall(len(slots) - 1) + PER / 2
    phs, phb, phe = "v(xdut.xm.phs)", "v(xdut.xm.phb)", "v(xdut.xm.xctrl.phe)"
    L += [".tran 10p %s 0 %s" % (_fmt_t(tend), _fmt_t(TMAX)),
          ".control",
          "set num_threads=1",
          "save v(clk) %s %s %s v(xdut.xm.clkc) v(xdut.xm.xctrl.decn) v(xfb.fb) v(dout) v(vdd)" % (phs, phb, phe),
          "run",
          "let q_h = vecmax(v(vdd)) / 2",
          "let q_bad = 0",
          "let q_err = 0"]
    gaps = ("phs_phb", "phb_phe", "phe_phb", "phb_phs", "phs_clkc", "phe_tv", "fallback")
    L += ["let q_min_%s = 1" % g for g in gaps]
    for k, s in judged:
        tk, tf = T0 + k * PER, _tfall(k)
        L += ["* cycle %d: N = %d, T = %d" % (k, s["N"], s["THR"])]
        meas = (("q_clk", "v(clk)", "rise", tk - 1e-9),
                ("q_phs0", phs, "fall", tk - 1e-9),
                ("q_phb0", phb, "fall", tk - 1e-9),
                ("q_phe0", phe, "rise", tk - 1e-9),
                ("q_dec", "v(xdut.xm.xctrl.decn)", "fall", tf),
                ("q_phe1", phe, "fall", tf),
                ("q_phb1", phb, "rise", tf),
                ("q_phs1", phs, "rise", tf),
                ("q_ckc1", "v(xdut.xm.clkc)", "fall", tf),
                ("q_clkf", "v(clk)", "fall", tf - 1e-9),
                ("q_fb", "v(xfb.fb)", "rise", tf - 1e-9))
        for name, sig, edge, t in meas:
            L += ["let %s = -1" % name,
                  "meas tran %s when %s=$&q_h %s=1 from=%.6e to=%.6e" % (name, sig, edge, t, t + PER - 2e-9),
                  "if %s < 0" % name,
                  "  echo \"ctrl: %s missing in cycle %d\"" % (name, k),
                  "  let q_bad = 1",
                  "end"]
        L += ["let q_g_phs_phb = q_phb0 - q_phs0",
              "let q_g_phb_phe = q_phe0 - q_phb0",
              "let q_g_phe_phb = q_phb1 - q_phe1",
              "let q_g_phb_phs = q_phs1 - q_phb1",
              "let q_g_phs_clkc = q_ckc1 - q_phs1",
              "let q_g_phe_tv = q_phe0 - (q_clk + %.4e)" % TV,
              "let q_g_fallback = q_fb - q_clkf"]
        L += ["if q_g_%s < q_min_%s\n  let q_min_%s = q_g_%s\nend" % (g, g, g, g) for g in gaps]
        L += ["let q_dv = -1",
              "meas tran q_dv find v(dout) at=%.6e" % (tf + DOUT_VALID),
              "if q_dv < -0.5",
              "  echo \"ctrl: DOUT missing in cycle %d\"" % k,
              "  let q_bad = 1",
              "end",
              "let q_got = q_dv gt q_h",
              "let q_err = q_err + abs(q_got - %d)" % expected(s["N"], s["THR"]),
              "let q_d = (q_dec - q_clkf) * 1e9",
              "echo \"ctrl cycle %d decision after CLK fall $&q_d ns, DOUT $&q_dv V\"" % k]
    L += ["if q_bad > 0",
          "  echo \"ctrl: a measure failed; no figure\"",
          "else"]
    for g in gaps:
        L += ["  let q_ns = q_min_%s * 1e9" % g,
              "  echo \"%s_ns = $&q_ns\"" % ("phe_margin" if g == "phe_tv" else g)]
    L += ["  echo \"errors = $&q_err\"", "end", ".endc", ".end"]
    return "\n".join(L) + "\n"


def kickback_deck():
    slots = sequence("kickback")
    judged = [(k, s) for k, s in enumerate(slots) if s["kind"] == "compute" and s["check"]]
    L = _head("lirmac kickback: differential kickback of the strobe on the summing line",
              slots, False)
    tend = _tfall(len(slots) - 1) + PER / 2
    L += [".tran 5p %s 0 %s" % (_fmt_t(tend), _fmt_t(TMAX)),
          ".control",
          "set num_threads=1",
          "save v(xdut.xm.sum) v(xdut.xm.ref) v(xdut.xm.outp) v(xdut.xm.outn) v(vdd)",
          "run",
          "let q_d = v(xdut.xm.ref) - v(xdut.xm.sum)",
          "let q_sp = abs(v(xdut.xm.outp) - v(xdut.xm.outn))",
          "let q_c = 0.5 * (v(xdut.xm.ref) + v(xdut.xm.sum))",
          "let q_bad = 0",
          "let q_kmax = 0",
          "let q_kw0 = 0",
          "let q_cmax = 0",
          "let q_amax = 0",
          "let q_emax = 0"]
    for j, (k, s) in enumerate(judged):
        tf = _tfall(k)
        L += ["* cycle %d: N = %d, T = %d" % (k, s["N"], s["THR"]),
              "let q_td = -1",
              "let q_vh = vecmax(v(vdd)) / 2",
              "meas tran q_td when q_sp=$&q_vh rise=1 from=%.6e" % tf,
              "if q_td < %.6e or q_td > %.6e" % (tf, tf + 9.5e-9),
              "  echo \"kickback: no decision in cycle %d\"" % k,
              "  let q_bad = 1",
              "  let q_td = %.6e" % (tf + 1e-9),
              "end",
              "meas tran q_d0 find q_d at=%.6e" % tf,
              "meas tran q_c0 find q_c at=%.6e" % tf,
              "meas tran q_dx max q_d from=%.6e to=$&q_td" % tf,
              "meas tran q_dn min q_d from=%.6e to=$&q_td" % tf,
              "meas tran q_cx max q_c from=%.6e to=$&q_td" % tf,
              "meas tran q_cn min q_c from=%.6e to=$&q_td" % tf,
              "meas tran q_dd find q_d at=$&q_td",
              "let q_k = max(abs(q_dx - q_d0), abs(q_dn - q_d0))",
              "let q_kc = max(abs(q_cx - q_c0), abs(q_cn - q_c0))",
              "if q_k > q_kmax",
              "  let q_kmax = q_k",
              "end"]
        if s["IN"] & ~s["W"] & 0xFFFF:
            L += ["if q_k > q_kw0",
                  "  let q_kw0 = q_k",
                  "end"]
        L += ["if q_kc > q_cmax",
              "  let q_cmax = q_kc",
              "end",
              "let q_del%d = q_dd - q_d0" % j,
              "let q_dz%d = q_d0" % j,
              "echo \"kick cycle %d N %d T %d d0_v $&q_d0 exc_v $&q_k at_decision_v $&q_del%d\""
              % (k, s["N"], s["THR"], j)]
    # pairs (N = T, N = T + 1): odd part follows d0's sign (attenuation),
    # even part does not
    for p in range(len(judged) // 2):
        a, b = 2 * p, 2 * p + 1
        L += ["let q_odd = (q_del%d - q_del%d) / 2" % (b, a),
              "let q_evn = (q_del%d + q_del%d) / 2" % (b, a),
              "let q_h = (q_dz%d - q_dz%d) / 2" % (b, a),
              "let q_att = -100 * q_odd / q_h",
              "if abs(q_att) > abs(q_amax)",
              "  let q_amax = q_att",
              "end",
              "if abs(q_evn) > abs(q_emax)",
              "  let q_emax = q_evn",
              "end"]
    L += ["if q_bad > 0",
          "  echo \"kickback: a cycle had no decision; no figure\"",
          "else",
          "  let q_kmv = 1000 * q_kmax",
          "  let q_w0mv = 1000 * q_kw0",
          "  let q_emv = 1000 * q_emax",
          "  let q_cmv = 1000 * q_cmax",
          "  echo \"kickback_mv = $&q_kmv\"",
          "  echo \"kick_w0_mv = $&q_w0mv\"",
          "  echo \"atten_pct = $&q_amax\"",
          "  echo \"kick_even_mv = $&q_emv\"",
          "  echo \"kick_cm_mv = $&q_cmv\"",
          "end",
          ".endc",
          ".end"]
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------ check

def parse_log(text):
    """The judged cycles that the column deck echoed: a list of dicts.

    Raises CheckError when the schedule line is missing, a cycle line is
    garbled or carries a failed measure, or cycles are missing."""
    sched = None
    rows = []
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "sched":
            if len(w) != 2 or sched is not None:
                raise CheckError("bad schedule line: %r" % line)
            sched = int(w[1])
        elif w[0] == "cyc":
            if len(w) != 10:
                raise CheckError("garbled cycle line: %r" % line)
            try:
                v = [float(x) for x in w[1:]]
            except ValueError:
                raise CheckError("garbled cycle line: %r" % line)
            if any(not math.isfinite(x) or abs(x) >= 1e8 for x in v):
                raise CheckError("a measure failed in cycle line: %r" % line)
            k, n, t = (int(round(x)) for x in v[:3])
            rows.append({"k": k, "N": n, "T": t, "vref": v[3], "vsum": v[4],
                         "dout_early": v[5], "dout_late": v[6], "fb": v[7],
                         "vdd": v[8]})
    if sched is None:
        raise CheckError("no schedule line: the deck did not run to its checks")
    if len(rows) != sched:
        raise CheckError("%d of %d judged cycles in the log" % (len(rows), sched))
    if len({r["k"] for r in rows}) != len(rows):
        raise CheckError("a cycle appears twice")
    if sched == 0:
        raise CheckError("no judged cycle")
    return rows


def judge(rows):
    """errors, margin_mv (worst signed), fallbacks, decisions."""
    errors = fallbacks = 0
    worst = None
    for r in rows:
        e = expected(r["N"], r["T"])
        half = r["vdd"] / 2
        got_early = 1 if r["dout_early"] > half else 0
        got_late = 1 if r["dout_late"] > half else 0
        fell_back = r["fb"] > half
        fallbacks += fell_back
        if got_early != e or got_late != e or fell_back:
            errors += 1
        m = (r["vref"] - r["vsum"]) * (1 if e else -1) * 1e3
        if worst is None or m < worst:
            worst = m
    return {"errors": errors, "margin_mv": worst, "fallbacks": fallbacks,
            "decisions": len(rows)}


def check_file(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise CheckError("cannot read %s: %s" % (path, e))
    return judge(parse_log(text))


def main(argv):
    if argv[1:2] == ["decks"]:
        here = os.path.dirname(os.path.abspath(__file__))
        for name, fn in (("column.sp", column_deck), ("power.sp", power_deck),
                         ("kickback.sp", kickback_deck),
                         ("column_trimmed.sp", column_trimmed_deck),
                         ("ctrl.sp", ctrl_deck)):
            with open(os.path.join(here, name), "w") as f:
                f.write(fn())
        return 0
    if len(argv) > 1:
        path = argv[1]
    else:
        d = os.environ.get("SIGNOFF_DIR")
        if not d:
            print("column_check: no log given and SIGNOFF_DIR unset", file=sys.stderr)
            return 2
        path = os.path.join(d, "run.log")
    try:
        res = check_file(path)
    except CheckError as e:
        print("column_check: %s" % e, file=sys.stderr)
        return 1
    for k in ("errors", "margin_mv", "fallbacks", "decisions"):
        v = res[k]
        print("%s = %s" % (k, ("%.3f" % v) if isinstance(v, float) else v))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
