"""Logic bench"""
import os
import sys
import traceback
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

# the simulator's own Python starts in the run folder: put the project root on the path
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.plant import Plant, read_curve, T_REF, V_LO, V_HI, V_PRE, TRIM_STEP  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
ADDR_N, ADDR_BAND, ADDR_TRIM, ADDR_STATUS = 0, 1, 2, 3
LOCK, LOSS, CAL_FAIL, N_ERROR, CALIBRATING = 1, 2, 4, 8, 16
TRIM_CEILING = 5        # regs' reset value: chosen for 100 mV of dropout at 0.95 VDD
                        # with typical devices; slow devices at 100 C leave less
SEQ_CYCLES = 3072 + 64  # bias (vreg behind its filtered vref), then the ring
CAL_CYCLES = SEQ_CYCLES + 6 * 1088 + 4000   # then six probes of 1088 cycles, lock, margin

results = {"failures": 0, "cal_fail_flagged": 0}


def check(ok, what):
    print(f"{'pass' if ok else 'FAIL'}: {what}")
    if not ok:
        results["failures"] += 1


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.cycles = 0
        self.edges = []             # fb edges per ref cycle, while recording
        self.recording = False

    async def fb_pulse(self, t):
        await Timer(max(1, round(t * 1e12)), unit="ps")
        self.dut.fb.value = 1
        await Timer(800, unit="ps")
        self.dut.fb.value = 0

    async def drive(self):
        """Each reference cycle: controls into the plant, fb edges and comparators out."""
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            self.cycles += 1
            p = self.plant
            if p is None or not dut.en_ring.value.is_resolvable or not int(dut.en_ring.value):
                continue
            p.band = int(dut.b.value)
            p.trim = int(dut.trim.value)
            p.n = 2 * (6 + int(dut.m.value))
            if int(dut.preset.value):
                p.preset, p.closed = True, False
            elif not p.closed and int(dut.en_loop.value):
                p.preset, p.closed = False, True
                p.align(1e-9)                  # 1 ns phase error at loop closing
            elif not int(dut.en_loop.value):
                p.closed = False
            rises = p.step()
            if self.recording:
                self.edges.append(len(rises))
            for t in rises:
                cocotb.start_soon(self.fb_pulse(t))
            dut.inwin.value = int(p.inwin())
            dut.vc_lo.value = int(p.vc_lo())
            dut.vc_hi.value = int(p.vc_hi())

    async def write(self, addr, data):
        dut = self.dut
        await Timer(1000, unit="ps")
        dut.addr.value, dut.wdata.value, dut.we.value = addr, data, 1
        await RisingEdge(dut.ref_clk)
        await Timer(1000, unit="ps")
        dut.we.value = 0

    async def read(self, addr):
        self.dut.addr.value = addr
        await Timer(1000, unit="ps")
        return int(self.dut.rdata.value)

    async def start(self, corner, n, scale=1.0):
        dut = self.dut
        self.plant = Plant(read_curve(ROOT / "tests" / "cases" / f"tuning_{corner}.csv"), n=n, scale=scale)
        dut.rst_n.value = 0
        for sig in (dut.inwin, dut.vc_lo, dut.vc_hi, dut.fb, dut.we, dut.addr, dut.wdata):
            sig.value = 0
        await Timer(20000, unit="ps")
        dut.rst_n.value = 1
        # the reset synchroniser releases the registers on the second ref edge
        for _ in range(4):
            await RisingEdge(dut.ref_clk)
        await self.write(ADDR_N, n)
        check(await self.read(ADDR_N) == n, f"{corner} N={n}: N written")

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await RisingEdge(self.dut.ref_clk)
            if until and until():
                return True
        return False

    async def locked(self, limit=CAL_CYCLES):
        return await self.run(limit, until=lambda: int(self.dut.lock.value) == 1)

    async def lost(self, limit):
        return await self.run(limit, until=lambda: int(self.dut.lock.value) == 0)

    def f_vpre(self):
        """Every band's frequency at vpre, at the plant's trim and scale."""
        p = self.plant
        saved = p.band, p.vctrl
        p.vctrl = V_PRE
        f = []
        for band in range(32):
            p.band = band
            f.append(p.f_vco())
        p.band, p.vctrl = saved
        return f

    def nearest(self, n):
        """The band nearest N fref at vpre."""
        f = self.f_vpre()
        return min(range(32), key=lambda b: abs(f[b] - n / T_REF)), f

    def f_at(self, band, vctrl):
        """Curve of one band at one vctrl, before trim and scale."""
        return float(np.interp(vctrl, self.plant.vgrid, self.plant.f[band]))


async def case_corner(bench, corner, n):
    """Band search and lock at one corner and N."""
    dut = bench.dut
    await bench.start(corner, n)
    ok = await bench.locked()
    band = int(dut.b.value)
    best, f = bench.nearest(n)
    check(ok, f"{corner} N={n}: lock")
    check(band == best, f"{corner} N={n}: band {band}, nearest at vpre {best} "
                        f"({f[band]/1e9:.3f} GHz against {n*0.25:.2f})")
    check(int(dut.trim.value) == 4, f"{corner} N={n}: trim left at 3'b100")
    v = bench.plant.vctrl
    check(V_LO <= v <= V_HI, f"{corner} N={n}: vctrl {v:.3f} V in the window")


async def case_lock_count(bench):
    """Lock after 256 in-window cycles, not before and not much later."""
    dut = bench.dut
    await bench.start("tt", 16)
    await bench.run(20000, until=lambda: int(dut.en_loop.value) == 1)
    closed_at = bench.cycles
    first_in = None
    while not int(dut.lock.value) and bench.cycles - closed_at < 3000:
        await RisingEdge(dut.ref_clk)
        if int(dut.inwin.value) and first_in is None:
            first_in = bench.cycles
        if not int(dut.inwin.value):
            first_in = None
    span = bench.cycles - first_in if first_in is not None else -1
    check(int(dut.lock.value) == 1 and 256 <= span <= 262, f"lock after {span} in-window cycles (256 to 262)")


async def case_dither_slip(bench):
    """Aligned edges dithered across ref's edge keep lock; a slip is loss and recalibration."""
    dut = bench.dut
    await bench.start("tt", 16)
    check(await bench.locked(), "dither: lock")
    bench.plant.dither = 20e-12
    bench.edges, bench.recording = [], True
    lost = await bench.lost(2000)
    bench.recording = False
    crossed = bench.edges.count(0) + bench.edges.count(2)
    check(crossed >= 1000, f"dither +-20 ps: {crossed} of {len(bench.edges)} ref cycles hold 0 or 2 fb edges")
    check(not lost, "dither +-20 ps: lock held")
    bench.plant.dither = 0.0
    await bench.write(ADDR_STATUS, LOSS)

    # one fb edge lost, then one too many: each is loss of lock before an out-of-window
    # count could end it, and recalibration
    for slip, name in ((-1, "edge lost"), (1, "extra edge")):
        await bench.write(ADDR_STATUS, LOSS)
        bench.plant.slip = slip
        lost = await bench.lost(5)
        check(lost and (await bench.read(ADDR_STATUS)) & LOSS, f"slip, {name}: loss of lock within 5 cycles")
        await bench.run(4)
        check((await bench.read(ADDR_STATUS)) & CALIBRATING, f"slip, {name}: recalibration")
        check(await bench.locked(), f"slip, {name}: lock again")


async def case_out_of_window(bench):
    """Out of window for 7 cycles keeps lock; for 12 it is loss of lock and recalibration."""
    dut = bench.dut
    await bench.start("tt", 16)
    check(await bench.locked(), "out of window: lock")
    bench.plant.blank = 7
    lost = await bench.lost(40)
    check(not lost and not ((await bench.read(ADDR_STATUS)) & LOSS), "out of window 7 cycles: lock held")
    bench.plant.blank = 12
    lost = await bench.lost(16)
    check(lost and (await bench.read(ADDR_STATUS)) & LOSS, "out of window 12 cycles: loss of lock")
    await bench.run(4)
    check((await bench.read(ADDR_STATUS)) & CALIBRATING, "out of window: recalibration")
    check(await bench.locked(), "out of window: lock again")


async def case_parked(bench):
    """A loop parked 0.3 % off is never called locked."""
    dut = bench.dut
    await bench.start("tt", 16)
    await bench.run(20000, until=lambda: int(dut.en_loop.value) == 1)
    bench.plant.park = 0.003
    check(not await bench.locked(3000), "parked 0.3 % off: no lock")


async def case_recentre(bench, drift, name):
    """The curve drifts in lock: the band moves one step at a time, lock held."""
    dut = bench.dut
    await bench.start("tt", 16)
    check(await bench.locked(), f"re-centring {name}: lock")
    band0 = int(dut.b.value)
    await bench.write(ADDR_STATUS, LOSS)
    lost = False
    for _ in range(60):
        bench.plant.scale *= drift
        lost |= await bench.lost(100)
    band = int(dut.b.value)
    moved = band < band0 if drift < 1 else band > band0
    check(moved, f"re-centring {name}: band {band0} -> {band}")
    check(not lost and not ((await bench.read(ADDR_STATUS)) & LOSS), f"re-centring {name}: lock held")
    v = bench.plant.vctrl
    check(V_LO <= v <= V_HI, f"re-centring {name}: vctrl {v:.3f} V in window")


async def case_regs(bench):
    """A new N in lock, illegal N, band and trim override and readback."""
    dut = bench.dut
    await bench.start("tt", 16)
    check(await bench.locked(), "regs: lock at N=16")
    await bench.write(ADDR_N, 18)
    check(await bench.read(ADDR_N) == 18, "regs: N=18 read back")
    ok = await bench.run(100, until=lambda: int(dut.lock.value) == 0) and await bench.locked()
    best, _ = bench.nearest(18)
    check(ok and int(dut.b.value) == best, f"regs: N 16 -> 18 in lock, lock again at band {int(dut.b.value)} ({best})")

    for bad in (13, 20, 0):
        await bench.write(ADDR_N, bad)
        status = await bench.read(ADDR_STATUS)
        check(status & N_ERROR and await bench.read(ADDR_N) == 18 and int(dut.lock.value) == 1,
              f"illegal N={bad}: refused, N 18 kept, lock kept")
        await bench.write(ADDR_STATUS, N_ERROR)

    # band held by override: no search, and no re-centring however far vctrl goes
    await bench.start("tt", 16)
    held = bench.nearest(16)[0] + 1
    await bench.write(ADDR_BAND, 0x80 | held)
    await bench.run(2)
    check(await bench.read(ADDR_BAND) == 0x80 | held, f"band override {held}: read back")
    await bench.run(SEQ_CYCLES + 1000, until=lambda: int(dut.en_loop.value) == 1)
    check(int(dut.en_loop.value) == 1 and int(dut.b.value) == held and not int(dut.preset.value),
          f"band override {held}: loop closed at band {int(dut.b.value)}, no search")
    ok = await bench.locked(3000)
    await bench.run(500)
    check(ok and int(dut.b.value) == held, f"band override {held}: lock at band {int(dut.b.value)}")

    await bench.write(ADDR_TRIM, 3)
    await bench.run(2)
    check(await bench.read(ADDR_TRIM) == 3 and int(dut.trim.value) == 3, "trim override 3: read back")
    await bench.write(ADDR_TRIM, 7)
    await bench.run(2)
    check(await bench.read(ADDR_TRIM) == TRIM_CEILING, f"trim override 7: clamped to {TRIM_CEILING}")


async def case_edge_bands(bench):
    """At the fast end: the nearer of bands 0 and 1; band 0 short of the target but in the window."""
    dut = bench.dut
    n = 18
    target = n / T_REF

    # band 0 fast at vpre and band 1 slow, the target 60 % of the way from band 0 to band 1
    # (the curve's own step): band 1 is nearer
    await bench.start("tt", n)
    f0, f1 = bench.f_at(0, V_PRE), bench.f_at(1, V_PRE)
    bench.plant.scale = target / (f0 + 0.6 * (f1 - f0))
    ok = await bench.locked()
    best, f = bench.nearest(n)
    check(ok and int(dut.b.value) == best == 1,
          f"fast end: band {int(dut.b.value)}, nearest {best} ({f[0]/1e9:.3f}, {f[1]/1e9:.3f} GHz against 4.50)")

    # band 0 1 % slow at vpre, reached inside the window: no trim (R6)
    await bench.start("tt", n)
    bench.plant.scale = target / (bench.f_at(0, V_PRE) * 1.01)
    ok = await bench.locked()
    check(ok and int(dut.b.value) == 0 and int(dut.trim.value) == 4,
          f"band 0 short at vpre, in the window: band {int(dut.b.value)}, trim {int(dut.trim.value)} (0, 4)")


async def case_trim(bench):
    """Target beyond a limit band at the window's edge: one trim step toward it."""
    dut = bench.dut
    # beyond band 0 at vhi by 1.25 %: trim up
    n = 18
    await bench.start("tt", n)
    bench.plant.scale = n / T_REF / (bench.f_at(0, V_HI) * (1 + TRIM_STEP / 2))
    check(await bench.locked(40000), "trim up: lock")
    check(int(dut.trim.value) == 5 and int(dut.b.value) == 0,
          f"trim up: stepped to {int(dut.trim.value)} at band {int(dut.b.value)} (5, 0)")

    # beyond band 31 at vlo by 1.25 %: trim down
    n = 12
    await bench.start("tt", n)
    bench.plant.scale = n / T_REF * (1 + TRIM_STEP / 2) / bench.f_at(31, V_LO)
    check(await bench.locked(40000), "trim down: lock")
    check(int(dut.trim.value) == 3 and int(dut.b.value) == 31,
          f"trim down: stepped to {int(dut.trim.value)} at band {int(dut.b.value)} (3, 31)")


async def case_cal_fail(bench):
    """Calibration cannot succeed: trim exhausted at its dropout clamp; then a new N recovers."""
    dut = bench.dut
    await bench.start("tt", 18, scale=0.7)
    await bench.run(60000, until=lambda: int(dut.cal_fail.value) == 1)
    flagged = int(dut.cal_fail.value) == 1
    check(flagged and int(dut.trim.value) == TRIM_CEILING,
          f"cal_fail with trim {int(dut.trim.value)} (ceiling {TRIM_CEILING})")
    results["cal_fail_flagged"] = int(flagged)
    await bench.run(100)
    status = await bench.read(ADDR_STATUS)
    check(status & CAL_FAIL and not status & CALIBRATING and not status & LOCK,
          f"cal_fail: status {status:#04x}, not calibrating, not locked")
    check(int(dut.preset.value) == 1 and int(dut.en_loop.value) == 0,
          "cal_fail: loop open, vctrl held at vpre")

    # the die comes back in range: a new N calibrates and clears cal_fail
    bench.plant.scale = 1.0
    await bench.write(ADDR_N, 16)
    ok = await bench.locked()
    best, _ = bench.nearest(16)
    check(ok and int(dut.b.value) == best and int(dut.cal_fail.value) == 0,
          f"cal_fail then N=16: lock at band {int(dut.b.value)} ({best}), cal_fail {int(dut.cal_fail.value)}")


@cocotb.test()
async def logic_bench(dut):
    cocotb.start_soon(Clock(dut.ref_clk, 4000, unit="ps").start())
    bench = Bench(dut)
    cocotb.start_soon(bench.drive())

    cases = [(case_corner, (corner, n)) for corner in CORNERS for n in (12, 14, 16, 18)]
    cases += [(case_lock_count, ()), (case_dither_slip, ()), (case_out_of_window, ()), (case_parked, ()),
              (case_recentre, (0.998, "slow drift")), (case_recentre, (1.002, "fast drift")),
              (case_regs, ()), (case_edge_bands, ()), (case_trim, ()), (case_cal_fail, ())]
    for case, args in cases:
        # a case that cannot run is a failure
        try:
            await case(bench, *args)
        except Exception:
            traceback.print_exc()
            check(False, f"{case.__name__}{args}: did not run")
        bench.plant, bench.recording = None, False

    Path(os.environ.get("LOGIC_RESULTS", "logic_results.txt")).write_text(
        f"failures = {results['failures']}\ncal_fail_flagged = {results['cal_fail_flagged']}\n")
