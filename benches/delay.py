import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import comp_lib as cl  # noqa: E402

CODES = (0, 15, 31)
OVERDRIVE = 1e-3


def delays(comp, code):
    """(trip, delay above, delay below) at one code, in volts and seconds."""
    trip = comp.offset(code)
    out = [trip]
    for sign in (1, -1):
        r = comp.strobe(trip + sign * OVERDRIVE, code, 0, delay=True)
        d = cl.decision_from(r)
        if d != sign:
            raise cl.BenchError('code %d, %+d mV beyond the trip: decision %d' % (code, sign, d))
        if 'tclk' not in r or 'tfall' not in r:
            raise cl.BenchError('code %d: delay measure missing' % code)
        out.append(r['tfall'] - r['tclk'])
    return out


def worst_delay(parts):
    """The longest of the delays (seconds); every one must be positive."""
    worst = None
    for d in parts:
        if not d > 0:
            raise cl.BenchError('delay %g is not positive' % d)
        worst = d if worst is None else max(worst, d)
    if worst is None:
        raise cl.BenchError('no delay measured')
    return worst


def main():
    env = cl.signoff_env()
    t0 = time.time()
    wd = os.path.join(env['SIGNOFF_DIR'], 'delay')
    os.makedirs(wd, exist_ok=True)
    comp = cl.Comparator(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'], wd, vdd=env['vdd'], temp=env['temp'], tstop=6e-9)
    parts = []
    for code in CODES:
        trip, dpos, dneg = delays(comp, code)
        print('trip_c%d_mv = %.4f' % (code, trip * 1e3))
        print('delay_c%d_pos_ns = %.4f' % (code, dpos * 1e9))
        print('delay_c%d_neg_ns = %.4f' % (code, dneg * 1e9))
        parts += [dpos, dneg]
    print('delay_ns = %.4f' % (worst_delay(parts) * 1e9))
    print('echo: %d ngspice runs in %.1f s' % (cl.RUNS, time.time() - t0))


if __name__ == '__main__':
    try:
        main()
    except cl.BenchError as e:
        print('delay.py: %s' % e, file=sys.stderr)
        sys.exit(1)
