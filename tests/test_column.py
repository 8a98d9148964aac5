"""Tests of the main-function sequence and its check (benches/column_check.py).

Inputs are hand-made logs in tests/cases/column_*.log with known answers."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import column_check as cc  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


# ---------------------------------------------------------------- expected

def test_expected_is_n_at_least_t_plus_one():
    assert cc.expected(5, 4) == 1
    assert cc.expected(4, 4) == 0
    assert cc.expected(4, 5) == 0
    assert cc.expected(16, 15) == 1
    assert cc.expected(0, 0) == 0
    assert cc.expected(1, 0) == 1


@pytest.mark.parametrize("n,t", [(17, 0), (-1, 0), (5, 16), (5, -1)])
def test_expected_rejects_out_of_range(n, t):
    with pytest.raises(ValueError):
        cc.expected(n, t)


# ---------------------------------------------------------------- sequence

def test_near_threshold_cases_cover_every_count():
    cases = cc.near_threshold_cases()
    assert len(cases) == 32
    assert {n for n, _ in cases} == set(range(17))
    for n, t in cases:
        assert t in (n, n - 1) and 0 <= t <= 15


def test_sequence_has_64_back_to_back_with_opposite_excursions():
    s = cc.sequence("column")
    # the 64 after the last write
    last_w = max(k for k, x in enumerate(s) if x["kind"] == "write")
    tail = s[last_w + 1:]
    assert len(tail) == 64 and all(x["kind"] == "compute" for x in tail)
    for exc, near in zip(tail[0::2], tail[1::2]):
        assert (exc["N"], exc["THR"]) in ((16, 0), (0, 15))
        assert cc.expected(exc["N"], exc["THR"]) != cc.expected(near["N"], near["THR"])
    assert sorted((x["N"], x["THR"]) for x in tail[1::2]) == sorted(cc.near_threshold_cases())


def test_readback_reads_the_stored_pattern():
    s = cc.sequence("column")
    rb = [x for x in s if x["kind"] == "compute" and x["label"].startswith("readback")]
    assert [cc.expected(x["N"], x["THR"]) for x in rb] == \
        [(cc.W_MIXED >> r) & 1 for r in range(16)]


def test_weights_written_include_00ff_and_all_ones():
    s = cc.sequence("column")
    ws = {x["W"] for x in s if x["kind"] == "compute" and x["check"]}
    assert {cc.W_MIXED, 0x00FF, 0xFFFF} <= ws


def test_committed_decks_are_the_generated_ones():
    for name, fn in (("column.sp", cc.column_deck), ("power.sp", cc.power_deck),
                     ("kickback.sp", cc.kickback_deck)):
        with open(os.path.join(ROOT, "benches", name)) as f:
            assert f.read() == fn(), name + " differs from its generator"


def test_inputs_reach_their_level_at_tv():
    # every IN and THR edge ends 1.0 ns after a CLK rise's midpoint (t_V)
    s = cc.sequence("column")
    ev = cc._pin_events(s)
    rises = {round((cc.T0 + k * cc.PER + cc.TR / 2 + 1.0e-9) * 1e12) for k in range(len(s))
             if s[k]["kind"] == "compute"}
    n = 0
    for p in ["IN%d" % i for i in range(16)] + ["THR%d" % i for i in range(4)]:
        for t, _ in ev[p][1::2]:
            assert round((t + cc.TR) * 1e12) in rises
            n += 1
    assert n > 100


def test_clk_breakpoints_follow_each_fall_only():
    s = cc.sequence("column")
    pts = cc._with_strobe_breakpoints(cc._pin_events(s)["CLK"])
    times = [t for t, _ in pts]
    assert times == sorted(times)
    falls = [t for (t, v), (_, w) in zip(pts[1:], pts) if v == 0 and w == 1]
    added = len(pts) - len(cc._pin_events(s)["CLK"])
    assert added == 15 * len(falls)
    # flat: the level after each fall stays 0 until the next rise
    for (t, v), (t2, v2) in zip(pts, pts[1:]):
        if v == 0 and v2 == 0:
            assert t2 > t


# ---------------------------------------------------------------- check

def test_good_log_known_answer():
    r = cc.check_file(case("column_good.log"))
    assert r["errors"] == 0
    assert r["fallbacks"] == 0
    assert r["decisions"] == 4
    assert r["margin_mv"] == pytest.approx(13.0, abs=1e-9)


def test_worst_margin_in_both_orders():
    # good: +20 then +13; swapped: +13 then +20
    a = cc.check_file(case("column_good.log"))["margin_mv"]
    b = cc.check_file(case("column_swapped.log"))["margin_mv"]
    assert a == pytest.approx(13.0) and b == pytest.approx(13.0)


def test_bad_log_counts_each_kind_of_error():
    r = cc.check_file(case("column_bad.log"))
    assert r["errors"] == 4
    assert r["fallbacks"] == 1
    # the wrong-side input: REF - SUM = +5 mV with an expected 0
    assert r["margin_mv"] == pytest.approx(-5.0, abs=1e-9)


@pytest.mark.parametrize("name", ["column_garbled.log", "column_failedmeas.log",
                                  "column_short.log", "column_nosched.log",
                                  "column_does_not_exist.log"])
def test_unjudgeable_logs_fail(name):
    with pytest.raises(cc.CheckError):
        cc.check_file(case(name))


def test_script_exits_nonzero_on_missing_log(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "column_check.py")],
                       env=env, capture_output=True, text=True)
    assert p.returncode != 0
    assert "errors =" not in p.stdout


def test_script_prints_figures():
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "column_check.py"),
                        case("column_good.log")], capture_output=True, text=True)
    assert p.returncode == 0
    assert "errors = 0" in p.stdout
    assert "margin_mv = 13.000" in p.stdout


# ---------------------------------------------------------------- kickback

def test_write_slots_write_only_the_rows_that_change():
    assert [len(x["rows"]) for x in cc._write_slots(0x00FF, None)] == [8, 8]
    slots = cc._write_slots(0x00FF, 0xFFFF)
    assert len(slots) == 1
    assert slots[0]["rows"] == [(r, 0) for r in range(8, 16)]
    assert cc._write_slots(0x00FF, 0x00FF) == []


def test_kickback_sequence_has_selected_rows_storing_zero_in_sign_pairs():
    judged = [x for x in cc.sequence("kickback") if x["kind"] == "compute" and x["check"]]
    w0 = [x for x in judged if x["IN"] & ~x["W"] & 0xFFFF]
    # review_kickw0's case: rows 8..15 selected with W = 0, N = 8 at T = 8 and 7
    assert {(x["W"], x["IN"], x["N"], x["THR"]) for x in w0} >= {(0x00FF, 0xFFFF, 8, 8), (0x00FF, 0xFFFF, 8, 7)}
    assert len(judged) % 2 == 0
    for a, b in zip(judged[0::2], judged[1::2]):
        assert cc.expected(a["N"], a["THR"]) == 0 and cc.expected(b["N"], b["THR"]) == 1
        assert (a in w0) == (b in w0)


def _kick_run(tmp_path, kicks, split=True):
    """The kickback deck's own measurement run on sources: REF - SUM is
    -+18 mV through each pair, SUM takes a kick of kicks[j] volts (a 0.2 ns
    triangle from CLK fall + 0.1 ns) in judged cycle j, and the outputs split
    at CLK fall + 0.6 ns (never in the last cycle unless split)."""
    deck = cc.kickback_deck()
    tran = next(x for x in deck.splitlines() if x.startswith(".tran"))
    control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    slots = cc.sequence("kickback")
    judged = [k for k, x in enumerate(slots) if x["kind"] == "compute" and x["check"]]
    assert len(kicks) == len(judged)
    sum_pts, out_pts = ["0 0.7"], ["0 1.2"]
    for j, k in enumerate(judged):
        tf = cc._tfall(k)
        sum_pts += ["%.4e 0.7" % (tf + 0.1e-9), "%.4e %.6f" % (tf + 0.2e-9, 0.7 - kicks[j]),
                    "%.4e 0.7" % (tf + 0.3e-9)]
        if split or j < len(judged) - 1:
            out_pts += ["%.4e 1.2" % (tf + 0.5e-9), "%.4e 0" % (tf + 0.6e-9),
                        "%.4e 0" % (tf + 3e-9), "%.4e 1.2" % (tf + 3.1e-9)]
    ref_pts = ["0 0.682"]
    for j, k in enumerate(judged):
        tk = cc.T0 + k * cc.PER
        ref_pts += ["%.4e %.3f" % (tk, 0.682 if j % 2 == 0 else 0.718),
                    "%.4e %.3f" % (tk + cc.PER - 1e-9, 0.682 if j % 2 == 0 else 0.718)]
    lines = ["kickback measurement on sources",
             ".subckt probe",
             "vs sum 0 pwl(%s)" % " ".join(sum_pts),
             "vr ref 0 pwl(%s)" % " ".join(ref_pts),
             "vp outp 0 1.2",
             "vn outn 0 pwl(%s)" % " ".join(out_pts),
             ".ends",
             ".subckt macro", "xm probe", ".ends",
             "xdut macro",
             "vdd vdd 0 1.2",
             tran, control, ".end"]
    (tmp_path / "kick.sp").write_text("\n".join(lines) + "\n")
    p = subprocess.run(["ngspice", "-b", "kick.sp"], cwd=tmp_path, capture_output=True, text=True)
    got = {}
    for line in p.stdout.splitlines():
        w = line.split()
        if len(w) == 3 and w[1] == "=" and w[0] in ("kickback_mv", "kick_w0_mv"):
            got[w[0]] = float(w[2])
    return got


@pytest.mark.parametrize("big,small", [(1.3e-3, 0.5e-3), (0.5e-3, 1.3e-3)])
def test_kickback_deck_reads_the_worst_kick_and_the_worst_with_w0(tmp_path, big, small):
    # the selected-zero cycles are the last four; the other cycles take the other size
    n = sum(1 for x in cc.sequence("kickback") if x["kind"] == "compute" and x["check"])
    kicks = [small] * (n - 4) + [0.2e-3, big, 0.9e-3, 0.3e-3]
    got = _kick_run(tmp_path, kicks)
    assert got["kickback_mv"] == pytest.approx(1e3 * max(big, small), abs=0.01)
    assert got["kick_w0_mv"] == pytest.approx(1e3 * max(big, 0.9e-3), abs=0.01)


def test_kickback_deck_gives_no_figure_without_a_decision(tmp_path):
    n = sum(1 for x in cc.sequence("kickback") if x["kind"] == "compute" and x["check"])
    assert _kick_run(tmp_path, [0.5e-3] * n, split=False) == {}
