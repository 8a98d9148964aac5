import argparse
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import comp_lib as cl  # noqa: E402

TRIM_VDD, TRIM_TEMP = 1.2, 27.0
MID_CODE = 16
TOL = 25e-6         # bisection resolution, 0.5 % of the 5 mV row
WEIGHT_TOL = 40e-6


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument('mode', choices=['trimmed', 'raw', 'codes'])
    ap.add_argument('--planted-mv', type=float, default=0.0)
    ap.add_argument('--walk', action='store_true')
    a = ap.parse_args(argv)
    env = cl.signoff_env()
    vos = a.planted_mv * 1e-3
    t0 = time.time()

    def comp(tag, vdd=None, temp=None):
        wd = os.path.join(env['SIGNOFF_DIR'], tag)
        os.makedirs(wd, exist_ok=True)
        return cl.Comparator(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'], wd, vdd=vdd, temp=temp, vos=vos)

    if a.mode == 'raw':
        off = comp('raw', env['vdd'], env['temp']).offset_near(MID_CODE, 0.0, 15e-3, tol=TOL)
        print('offset_mv = %.4f' % (off * 1e3))
        print('code = %d' % MID_CODE)
    elif a.mode == 'codes':
        c = comp('codes', env['vdd'], env['temp'])
        prev = None
        for code in range(32):
            off = c.offset(code)
            print('offset_c%d_mv = %.4f' % (code, off * 1e3))
            if prev is not None:
                print('step_c%d_mv = %.4f' % (code, (off - prev) * 1e3))
            prev = off
    else:
        s = comp('search', TRIM_VDD, TRIM_TEMP)
        code = s.search()
        u = comp('use', env['vdd'], env['temp'])
        if not a.walk:
            off = u.offset_near(code, 0.0, 6e-3, tol=TOL)
        else:
            # the trim point, the walk from it and the trim weight at the run's point
            off_search = s.offset_near(code, 0.0, 3e-3, tol=TOL)
            off = u.offset_near(code, off_search, 6e-3, tol=TOL)
            nxt = code + 1 if code < 31 else code - 1
            if nxt > code:
                off2 = u.offset(nxt, lo=off - 1e-3, hi=off + 6e-3, tol=WEIGHT_TOL)
            else:
                off2 = u.offset(nxt, lo=off - 6e-3, hi=off + 1e-3, tol=WEIGHT_TOL)
            step = (off2 - off) / (nxt - code)
            # the same code pair at the trim point, so the weight carries no DNL
            if nxt > code:
                off2_search = s.offset(nxt, lo=off_search - 1e-3, hi=off_search + 6e-3, tol=WEIGHT_TOL)
            else:
                off2_search = s.offset(nxt, lo=off_search - 6e-3, hi=off_search + 1e-3, tol=WEIGHT_TOL)
            step_search = (off2_search - off_search) / (nxt - code)
            if not step_search > 0:
                raise cl.BenchError('trim step %.1f uV at the trim point is not positive' % (step_search * 1e6))
            r = comp('recheck', TRIM_VDD, TRIM_TEMP)
            off_again = r.offset(code, lo=off_search - 0.5e-3, hi=off_search + 0.5e-3, tol=TOL)
            print('offset_trim_point_mv = %.4f' % (off_search * 1e3))
            print('offset_trim_point_again_mv = %.4f' % (off_again * 1e3))
            print('same_draw_diff_uv = %.2f' % (abs(off_again - off_search) * 1e6))
            print('walk_mv = %.4f' % ((off - off_search) * 1e3))
            print('step_mv = %.4f' % (step * 1e3))
            print('step_trim_point_mv = %.4f' % (step_search * 1e3))
            print('weight = %.4f' % (step / step_search))
            # Two bisections of one draw agree within one resolution step.
            if abs(off_again - off_search) > TOL + 2e-6:
                raise cl.BenchError('the 1.2 V, 27 C offset differs between phases by %.1f uV' % (abs(off_again - off_search) * 1e6))
        print('code = %d' % code)
        print('saturated = %d' % (1 if code in (0, 31) else 0))
        print('offset_signed_mv = %.4f' % (off * 1e3))
        print('offset_mv = %.4f' % (abs(off) * 1e3))
    print('echo: %d ngspice runs in %.1f s' % (cl.RUNS, time.time() - t0))


if __name__ == '__main__':
    try:
        main(sys.argv[1:])
    except cl.BenchError as e:
        print('offset.py: %s' % e, file=sys.stderr)
        sys.exit(1)
