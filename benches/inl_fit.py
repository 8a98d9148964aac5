#!/usr/bin/env python3
import math
import os
import sys

COUNTS = range(17)
SETS = ("in", "w")
THRESHOLD = 8


class DataError(Exception):
    """The bench's data file is missing, incomplete or garbled."""


def read_data(path):
    """Read the bench's file into {'in': [v0..v16], 'w': [v0..v16]} in volts."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    got = {s: {} for s in SETS}
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise DataError(f"{path}:{lineno}: expected 'set N volts', got {line.strip()!r}")
            name, n_txt, v_txt = fields
            if name not in got:
                raise DataError(f"{path}:{lineno}: unknown set {name!r}")
            try:
                n = int(n_txt)
                v = float(v_txt)
            except ValueError:
                raise DataError(f"{path}:{lineno}: not a count and a value: {line.strip()!r}") from None
            if n not in COUNTS:
                raise DataError(f"{path}:{lineno}: count {n} outside 0..16")
            if not math.isfinite(v) or abs(v) > 10:
                raise DataError(f"{path}:{lineno}: value {v} is not a voltage")
            if n in got[name]:
                raise DataError(f"{path}:{lineno}: count {n} of set {name} twice")
            got[name][n] = v
    out = {}
    for name in SETS:
        missing = [n for n in COUNTS if n not in got[name]]
        if missing:
            raise DataError(f"{path}: set {name} lacks counts {missing}")
        out[name] = [got[name][n] for n in COUNTS]
    return out


def fit_line(xs, ys):
    """Least-squares line y = a + b x; returns (a, b)."""
    n = len(xs)
    if n < 3 or len(ys) != n:
        raise ValueError("need at least three points, as many x as y")
    mx = sum(xs) / n
    my = sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    sxy = sum((x - mx) * (y - my) for x, y in zip(xs, ys))
    b = sxy / sxx
    return my - b * mx, b


def transfer(vs):
    """Fitted step (V per count, positive when SUM falls with N), INL in LSB, line at T + 0.5."""
    ns = list(COUNTS)
    a, b = fit_line(ns, vs)
    if b == 0:
        raise DataError("flat transfer: the fitted step is zero")
    inl = max(abs(v - (a + b * n)) for n, v in zip(ns, vs)) / abs(b)
    return -b, inl, a + b * (THRESHOLD + 0.5)


def analyse(data):
    """All printed figures from the two sets (volts in, mV and LSB out)."""
    fig = {}
    inls, gains, mids = [], [], []
    for name in SETS:
        vs = data[name]
        step, inl, mid = transfer(vs)
        fig[f"gain_{name}_mv"] = step * 1e3
        fig[f"step01_{name}_mv"] = (vs[0] - vs[1]) * 1e3
        fig[f"step1516_{name}_mv"] = (vs[15] - vs[16]) * 1e3
        inls.append(inl)
        gains.append(step * 1e3)
        mids.append(mid * 1e3)
    fig["inl_lsb"] = max(inls)
    fig["gain_mv"] = min(gains)
    fig["mid_mv"] = max(mids, key=abs)
    match = []
    for end in ("step01", "step1516"):
        ref = fig[f"{end}_in_mv"]
        if ref == 0:
            raise DataError(f"{end} of the IN set is zero")
        match.append(abs(fig[f"{end}_w_mv"] / ref - 1) * 100)
    fig["gain_match_pct"] = max(match)
    return fig


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            print("inl_fit: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(run_dir, "inl_data.txt")
    try:
        fig = analyse(read_data(path))
    except DataError as e:
        print(f"inl_fit: {e}", file=sys.stderr)
        return 1
    order = ["inl_lsb", "gain_mv", "gain_in_mv", "gain_w_mv", "step01_in_mv", "step01_w_mv",
             "step1516_in_mv", "step1516_w_mv", "gain_match_pct", "mid_mv"]
    for k in order:
        print(f"{k} = {fig[k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
