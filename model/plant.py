"""Phase-domain loop plant for the logic bench"""
import csv
import numpy as np

T_REF = 4e-9            # 250 MHz
V_PRE = 0.35            # preset tap
V_LO, V_HI = 0.25, 0.45 # vwin thresholds
WINDOW = 60e-12         # pfd inwin: both pulses narrower than this
I_CP = 80e-6            # pump current
R1 = 8e3                # loop filter
C1 = 10e-12
TRIM_STEP = 0.025       # f per trim code: 13.5 mV ladder step on a 0.55 V vreg
TRIM_DEFAULT = 4


def read_curve(path):
    """Tuning curve: f[band, vctrl] in Hz on a grid of vctrl."""
    with open(path) as f:
        rows = [r for r in csv.DictReader(line for line in f if not line.startswith("#"))]
    if not rows:
        raise ValueError(f"{path}: no rows")
    bands = sorted({int(r["band"]) for r in rows})
    if bands != list(range(32)):
        raise ValueError(f"{path}: bands {bands[0]}..{bands[-1]}, not 0..31")
    vgrid = np.array(sorted({float(r["vctrl"]) for r in rows}))
    f = np.zeros((32, len(vgrid)))
    for r in rows:
        f[int(r["band"]), np.searchsorted(vgrid, float(r["vctrl"]))] = float(r["f_ghz"]) * 1e9
    if not np.all(f > 0):
        raise ValueError(f"{path}: a band is missing a vctrl point or has no frequency")
    return vgrid, f


class Plant:
    """theta: phase error of fb behind ref in seconds; vctrl from the pump into R1, C1."""

    def __init__(self, curve, n=16, scale=1.0):
        self.vgrid, self.f = curve
        self.n = n
        self.scale = scale          # a whole-curve factor (drift, or a die out of range)
        self.band = 16
        self.trim = TRIM_DEFAULT
        self.preset = True
        self.closed = False
        self.v_int = V_PRE
        self.vctrl = V_PRE
        self.phase_fb = 0.0         # fb phase in reference cycles
        self.k = 0                  # reference cycles
        self.dither = 0.0           # fb edge near ref edge k moved by +-dither, alternating, seconds
        self.park = 0.0             # fb held this far off fref, loop open
        self.blank = 0              # cycles the detector reports out of window regardless
        self.slip = 0               # -1: the divider swallows its next edge; +1: one extra edge

    def f_vco(self):
        """f(band, vctrl) from the curve, linear in vctrl, times the trim factor."""
        fb_row = self.f[self.band]
        slope = (fb_row[-1] - fb_row[0]) / (self.vgrid[-1] - self.vgrid[0])
        v = self.vctrl
        if v < self.vgrid[0]:
            f = fb_row[0] + slope * (v - self.vgrid[0])
        elif v > self.vgrid[-1]:
            f = fb_row[-1] + slope * (v - self.vgrid[-1])
        else:
            f = np.interp(v, self.vgrid, fb_row)
        return max(f, 1e8) * (1 + TRIM_STEP * (self.trim - TRIM_DEFAULT)) * self.scale

    def shift(self, k):
        """Dither: the fb edge beside ref edge k is late by this much, seconds."""
        return self.dither if k % 2 else -self.dither

    def theta(self):
        """Phase error at the detector, fb behind ref, in seconds."""
        return (self.k - self.phase_fb) * T_REF + self.shift(self.k)

    def step(self):
        """Advance one reference period; return fb rise times within it, seconds from its start."""
        if self.preset or not self.closed:
            self.vctrl = self.v_int = V_PRE if self.preset else self.vctrl
        else:
            # tri-state pump: charge I_CP theta into C1, and the R1 step, averaged over the period
            theta = np.clip(self.theta(), -T_REF, T_REF)
            self.v_int += I_CP * theta / C1
            self.vctrl = float(np.clip(self.v_int + I_CP * R1 * theta / T_REF, 0.0, 0.70))
        f_fb = self.f_vco() / self.n
        if self.park:
            f_fb = (1 + self.park) / T_REF
        # fb phase as the edges show it, at this ref edge and the next
        start = self.phase_fb - self.shift(self.k) / T_REF
        self.phase_fb += f_fb * T_REF
        self.k += 1
        end = self.phase_fb - self.shift(self.k) / T_REF
        rises = []
        edge = np.floor(start) + 1
        while edge <= end:
            rises.append((edge - start) / (end - start) * T_REF)
            edge += 1
        if self.slip < 0 and rises:
            rises.pop(0)
            self.phase_fb -= 1.0
            self.slip = 0
        elif self.slip > 0:
            rises = sorted(rises + [T_REF / 2])
            self.phase_fb += 1.0
            self.slip = 0
        return rises

    def align(self, offset):
        """Close the loop with fb behind ref by offset seconds."""
        self.phase_fb = self.k - offset / T_REF

    def inwin(self):
        if self.blank:
            self.blank -= 1
            return False
        return self.closed and not self.preset and abs(self.theta()) < WINDOW

    def vc_lo(self):
        return self.vctrl < V_LO

    def vc_hi(self):
        return self.vctrl > V_HI
