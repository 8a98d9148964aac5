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
