#!/usr/bin/env python3
import glob
import json
import math
import os
import re
import shutil
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import inl_fit  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
LABELS = {"tt": "tt, 1.2 V, 27 C", "ss": "ss, 1.0 V, -40 C", "ff": "ff, 1.32 V, 125 C",
          "sf": "sf, 1.0 V, -40 C", "fs": "fs, 1.32 V, 125 C"}
USAGE = ("usage: plot_datasheet.py RUN TRIM_TRANSFER OUT\n"
         "  RUN: the folder of `signoff run signoff/lirmac.toml`, with its report.json\n"
         "  TRIM_TRANSFER: the folder of `make trim-transfer`, or - to leave its curve out\n"
         "  OUT: the folder for the PNGs")
NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class PlotError(Exception):
    pass


def figures(path):
    """name = value lines of a command's log."""
    if not os.path.isfile(path):
        raise PlotError("no file %s" % path)
    out = {}
    for line in open(path):
        m = re.match(r"^(\w+) = " + NUM + r"\s*$", line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    if not out:
        raise PlotError("no figures in %s" % path)
    return out


def finished(run):
    """The spec folder of a signoff run that wrote its report."""
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        raise PlotError("no report %s: the run did not finish" % path)
    try:
        report = json.load(open(path))
    except ValueError as e:
        raise PlotError("garbled report %s: %s" % (path, e))
    if not isinstance(report, dict) or "verdict" not in report:
        raise PlotError("report %s has no verdict" % path)
    return os.path.join(run, "spec")


def need(fig, name, where):
    if name not in fig:
        raise PlotError("%s lacks %s" % (where, name))
    return fig[name]


def style(ax, xlabel, ylabel):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(True, alpha=0.3)


# COLUMN TRANSFER AND INL
def plot_transfer(run, out):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2))
    for c in CORNERS:
        data = inl_fit.read_data(os.path.join(run, "inl", c, "inl_data.txt"))
        vs = data["in"]
        ns = list(inl_fit.COUNTS)
        a, b = inl_fit.fit_line(ns, vs)
        a1.plot(ns, [v * 1e3 for v in vs], marker=".", label=LABELS[c])
        a2.plot(ns, [(v - (a + b * n)) / abs(b) for n, v in zip(ns, vs)], marker=".", label=LABELS[c])
    style(a1, "N (T = 8)", "REF - SUM before the strobe (mV)")
    style(a2, "N (T = 8)", "INL (LSB)")
    a1.axhline(0, color="k", lw=0.5)
    a1.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "plot_transfer.png"), dpi=90)
    plt.close(fig)


# DELAY AGAINST INPUT
def plot_delay(run, out):
    fig, ax = plt.subplots(figsize=(5.5, 3.4))
    for c in CORNERS:
        f = figures(os.path.join(run, "model", c, "command.log"))
        t0, tau = need(f, "t0_ns", c), need(f, "tau_ns", c)
        pts = []
        for mv in (1, 3, 10, 100):
            for sign in ("pos", "neg"):
                pts.append((mv, need(f, "delay_%s_%dmv_ns" % (sign, mv), c)))
        line = ax.plot([p[0] for p in pts], [p[1] for p in pts], ".", label=LABELS[c])[0]
        xs = [10 ** (k / 20) for k in range(-20, 41)]
        ax.plot(xs, [t0 + tau * math.log(1000.0 / x) for x in xs], "-", lw=0.8, color=line.get_color())
    ax.set_xscale("log")
    ax.set_title("points: extracted comparator; lines: model, fitted at 3 and 10 mV", fontsize=8)
    style(ax, "input beyond the trip point (mV)", "CLKC to output (ns)")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "plot_delay.png"), dpi=90)
    plt.close(fig)


# OFFSET BEFORE AND AFTER TRIM
def plot_offset(run, out):
    raw = []
    for d in sorted(glob.glob(os.path.join(run, "offset_raw", "tt_sample_*"))):
        raw.append(need(figures(os.path.join(d, "command.log")), "offset_mv", d))
    if len(raw) < 10:
        raise PlotError("only %d offset_raw samples" % len(raw))
    trimmed = []
    for d in sorted(glob.glob(os.path.join(run, "offset", "*_sample_*"))):
        trimmed.append(need(figures(os.path.join(d, "command.log")), "offset_signed_mv", d))
    if len(trimmed) < 100:
        raise PlotError("only %d offset samples" % len(trimmed))
    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    bins = [x * 0.5 for x in range(-20, 21)]
    ax.hist(raw, bins=bins, alpha=0.6, label="before trim: %d seeds, tt, 1.2 V, 27 C" % len(raw))
    ax.hist(trimmed, bins=bins, alpha=0.6,
            label="after trim: %d runs (10 seeds, tt/ss/ff, 1.0/1.32 V, -40/125 C)" % len(trimmed))
    for x in (-5, 5):
        ax.axvline(x, color="k", ls="--", lw=0.8)
    style(ax, "offset (mV)", "count")
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "plot_offset.png"), dpi=90)
    plt.close(fig)


# TRIM TRANSFER
def plot_trim(transfer, out):
    f = figures(os.path.join(transfer, "offset_codes", "tt", "command.log"))
    codes = list(range(32))
    trips = [need(f, "offset_c%d_mv" % c, "trim transfer") for c in codes]
    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    ax.plot(codes, trips, marker=".")
    style(ax, "trim code", "trip point, TEST off (mV)")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "plot_trim.png"), dpi=90)
    plt.close(fig)


def main(argv):
    if len(argv) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    run, transfer, out = argv[1:]
    if not os.path.isdir(out):
        print("plot_datasheet: no folder %s" % out, file=sys.stderr)
        return 1
    # The curves are drawn in a scratch folder and moved together, so a failed
    # run leaves the older set in OUT whole.
    scratch = tempfile.mkdtemp(prefix=".plots", dir=out)
    try:
        spec = finished(run)
        plot_transfer(spec, scratch)
        plot_delay(spec, scratch)
        plot_offset(spec, scratch)
        if transfer == "-":
            print("plot_datasheet: plot_trim.png not drawn, no trim transfer given (make trim-transfer)")
        else:
            plot_trim(os.path.join(transfer, "spec"), scratch)
        for name in sorted(os.listdir(scratch)):
            os.replace(os.path.join(scratch, name), os.path.join(out, name))
    except (PlotError, inl_fit.DataError) as e:
        print("plot_datasheet: %s" % e, file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
