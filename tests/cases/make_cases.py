"""Synthetic waveform cases"""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 0.7


def corners(rise, fall, tr=20e-12, t_end=None):
    """Breakpoints (t, v) of a 0..VDD clock with linear edges of width tr centred on the given
    edge times. Between breakpoints the clock is linear, so np.interp gives it exactly."""
    pts = [(0.0, 0.0)]
    for r, f in zip(rise, fall):
        pts += [(r - tr / 2, 0.0), (r + tr / 2, VDD), (f - tr / 2, VDD), (f + tr / 2, 0.0)]
    pts.append((t_end, 0.0))
    return np.array(pts).T


def square(period, cycles, delay=0.0, errors=None, tr=20e-12):
    """Breakpoints of a clock of `cycles` periods; errors(k) moves the k-th rising edge."""
    k = np.arange(cycles)
    rise = k * period + delay + period / 4
    if errors is not None:
        rise = rise + errors(k)
    return corners(rise, rise + period / 2, tr, t_end=cycles * period + period)


def sampled(**clocks):
    """All clocks on one time base: the union of their breakpoints."""
    t = np.unique(np.concatenate([bp[0] for bp in clocks.values()]))
    return {"time": t} | {f"v({name})": np.interp(t, *bp) for name, bp in clocks.items()}


# Write in the form ngspice's wrdata gives with wr_singlescale and wr_vecnames.
def write(name, columns):
    names = list(columns)
    data = np.column_stack([columns[k] for k in names])
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.10e")


def main():
    # 4 GHz clock, 0..0.7 V, 20 ps edges: period 250 ps
    write("clock_4ghz.txt", sampled(ck0=square(250e-12, 20)))

    # fb 30 ps late for 20 cycles, then 10 ps early
    err = lambda k: np.where(k < 20, 30e-12, -10e-12)
    write("phase_step.txt", sampled(ref=square(4e-9, 40), fb=square(4e-9, 40, errors=err)))

    # one falling edge at 1 ns, where no rising edge may be found
    write("falling_only.txt", {"time": np.array([0, 0.99e-9, 1.01e-9, 2e-9]), "v(x)": np.array([VDD, VDD, 0, 0])})

    # rising edges with a 2 ps sinusoidal error (4 ps pp)
    jit = lambda k: 2e-12 * np.sin(2 * np.pi * k / 8)
    write("jitter_2ps.txt", sampled(ck0=square(250e-12, 40, errors=jit)))

    # fb error from 200 ps to within 5 ps after cycle 30, 100 cycles
    dec = lambda k: np.where(k < 30, 200e-12 * np.exp(-k / 6.0), 2e-12 * (-1.0) ** k)
    write("lock_after_30.txt", sampled(ref=square(4e-9, 100), fb=square(4e-9, 100, errors=dec)))

    # Ring at 60 ps for 100 cycles with a period of 12. It is never within 25 ps for 50 cycles,
    # so it is not locked and has no static phase error.
    ring = lambda k: 60e-12 * np.cos(2 * np.pi * k / 12.0)
    write("ringing_no_lock.txt", sampled(ref=square(4e-9, 100), fb=square(4e-9, 100, errors=ring)))


if __name__ == "__main__":
    main()
