# Supply bench: a window inside the start's settling, a copied loop factor, a nominal regulator

**What failed.** The design review of the corners (R22) found three faults in the supply
bench. Its loop factor 1/(1+G) came from a copy of the model bench's loop parameters committed
under model/corners at an earlier commit, so the row did not follow the pump, ring and filter
of the day (halving the factor passed every test). Its tone was fitted over one 20 ns cycle
that began 10 ns after the start, inside the start's settling tail: the same tt waveform read
2.86 ps pp from 8 ns and 1.80 ps from 10 ns. And the regulator ran nominal only, while its
worst seed rejects 0.6-0.8 dB less.

**Cause of the tail.** The run starts from `uic` with the ring's eight nodes in its start
pattern. In the first 0.25 ns the ring's start couples about 14 mV onto vctrl (tt, 0.3499 V
set, 0.3636 V read), which then leaves through R1 into C1 with a time constant near 3 ns and
was still 0.3 mV high at 10 ns (the open-loop run of `signoff sim ... supply --corner tt` on
commit 22bdada, schematic). With vctrl held, the ring's frequency still falls by about 0.2 %
over the first 10 ns while vctrl and vreg stand still (next section).

**Fix.**
- The bench measures its own loop at its lock point: the pump's current and the detector's
  delay from a pump run at the lock point (fcpll::pump_run, one cycle at each of 0, +50 and
  -50 ps), the ring's control capacitance by an AC run, R1, C1 and C2 from the filter's netlist
  at the corner's rfac and cfac, Kvco from the ring's curve, N = 16 and Td = Tref/2 plus the
  measured delay. 1/(1+G) and H are those of that one loop (model.loop's equations). A run that
  cannot measure them stops the bench. model/corners is gone.
- The regulator runs at its worst seed: the regulator bench's named seeds 11-20 and draws,
  each seed's rejection at 50 MHz by an AC run of bias, ladder and ldo loaded by the ring at
  the band, the worst seed's copy placed in the whole IP.
- vctrl is held for the first nanosecond by a conductance that is then ramped off (1.0 to
  1.1 ns), so the start's charge goes into the hold and vctrl and the filter's inner node both
  sit at the lock point when it lets go.
- The tone is fitted over three 50 MHz cycles. Before that the tone's amplitude is fitted on
  each cycle alone, and the run fails when those disagree by more than 10 %.

**Runs** (schematic). At tt (`FCPLL_CORNER=tt tclsh benches/supply.tcl`, commit 1a90b43 with
5 ns of settling): with the hold, vctrl stays within 0.1 mV of 0.3335 V from 0.3 ns on, and
vreg within 0.5 mV, but the ring's frequency reads 3.984 GHz at 5 ns, 3.978 at 10 ns and
3.976-3.978 from 12.5 ns on. The drift check stopped the run: the tone's amplitude on p0 read
1.280, 1.014 and 1.038 ps over the three cycles (24 %). At ss_hot (`signoff sim
signoff/fcpll.toml supply --corner ss_hot`, commit 919639a, 10 ns of settling) vreg starts at
the operating point's 0.5608 V and falls to 0.5596 V by 15 ns, vctrl rises 0.8 mV after the
hold lets go, and the check stopped the run again (1.376, 0.553 and 0.603 ps, 97 %). The tone
fitted on one cycle at a time, started every 2.5 ns on those waveforms, holds within 4 % from
15 ns on at tt (1.015-1.052 ps) and from 30 ns on at ss_hot (0.527-0.567 ps). The bench now
settles 30 ns, which the ripple run pays for (90 ns against 30 ns before).

**Open.** Two slow starts remain. At ss_hot the regulator starts from the operating point with
the ring at its metastable point, the buffers and dividers stood in for, so its load current
steps when they run and the 1 nF Creg takes it up through the regulator's output resistance.
At tt the slow node behind the frequency's 3 ns tail is not identified; the bank's
switched-off plates, whose DC is set by their switches' leakage, are the likely one. Starting
the regulator at the running load current (for example the operating point with the running
ring's and buffers' mean current, measured on the ring copies, as a DC load) and the plates
where they sit with the ring running would let the settling shrink to the ring's first
nanosecond. Not tried.

## The ring copies after the head filter

With the ring's fixed head gate filtered (20 pF from the gate to vreg, 8 us), the band scan of
both the supply and the spur bench stopped at tt on the merged tree ("fewer than two edges"
after 0.7 ns). The copies' forced vreg was not in the start's `.ic`, so it started near 0.29 V
and stepped to 0.549 V in the first picosecond; the filter capacitor carried the step onto the
head's gate (0.865 V against 0.318 V at the operating point), the fixed head stayed off and the
ring ran near 1 GHz (band 8, period about 1 ns against 0.34 ns). Fix: each copy's vreg starts
at its forced value (fcpll::supply_freqs), and both benches scan bands on those copies
(fcpll::supply_band). The model bench's own band scan (fcpll::isf_freqs) starts its copies the
same way and was not changed here.

## The pump run on the merged ring

On the merged tree (`signoff sim signoff/fcpll.toml supply --corner tt`, commit 2bcffd7) the
band scan, the eleven seed AC runs and the lock-point copies ran (band 3, 3.938 GHz at vpre;
worst seed 19, 38.66 dB against 39.17 nominal; 4.0 GHz near 0.383 V on the copies), then the
bench stopped at the operating point of the pump run (fcpll::pump_run, the ring disabled on
vctrl): with a 1e9 and a 1e8 shunt Newton met singular matrices at the disabled ring's
internal nodes (xr03833.vbot and the device nodes of its stages) and source stepping failed.
The bench stopped with no figure, as it must. Not repaired in this round: the deck is the
model bench's, which runs the same operating point at three levels.

## On the ring with the filtered fixed head

`signoff sim signoff/fcpll.toml supply --corner C` on the tree after f8ff97f (the ring's fixed
head behind its 8 us gate filter, schematic) stops at the drift check at tt and ss_hot: the
three tone cycles read 0.634, 0.446 and 0.385 ps at tt (50.9 % apart) and 0.568, 0.513 and
0.449 ps at ss_hot (23.3 %), and at ff_cold (band 8 after the band walk of 5e43d4d, vctrl
0.206 V) 0.987, 0.438 and 0.280 ps (124 %), after the band walk, the regulator's worst seed (19 at tt) and the
lock point (vctrl 0.3836 V at tt). The tone falls from cycle to cycle, so some node of the
operating-point start is still moving toward its running value after 30 ns; which one is not
isolated yet. The bench costs 24.4 / 25.4 / 26.4 core-minutes there, and its first run in the CI of
f8ff97f overran the bench's 20-minute time-out (now 90). The row stands in pending as not
measured.

## Band scan against the lock point

At ff_cold the bench's band scan (short runs of ring copies on the regulator's operating point)
named band 6, where the lock point's copies on the whole IP's vreg read 4.34-4.66 GHz; band 7
also missed 4.0 GHz and the bench stopped. Cause not isolated (the scan's copies start in the
ring's start drive). Fix: the bench walks one band at a time toward 4.0 GHz until the lock
point's copies hold it (commit 5e43d4d); ff_cold then locked band 8 at vctrl 0.206 V.

## The slow nodes, and the difference of two runs

**Probes.** A development deck at tt (the bench's own deck on the tree of 6be2110, the ring
before its new main pairs, run for 66 ns without ripple with every probe saved; schematic)
shows three nodes still moving after the start, read as 5 ns averages:

| node | at the operating point | after the start | settled |
|---|---|---|---|
| vreg | 0.5496 V | 0.5481 V over 0-5 ns | 0.5484 V from 15 ns, within 0.01 mV to 65 ns |
| the off plates of the bank (bit 2 on n0) | 0.549 V | 0.291 V over 0-5 ns, 0.497 V at 10-15 ns | 0.518 V from about 30 ns |
| zhf, the fixed head's filtered gate | 0.3181 V (0.7 mV above zh) | 0.3207 V in the first 0.1 ns, 3.6 mV above zh | not within the run |

vctrl stays within 0.05 mV of 0.3836 V from 5 ns on, and zh within 0.1 mV from 10 ns on. The
ring's frequency (p0) falls from 3.992 GHz over 0-5 ns to 3.9812 GHz at 15-20 ns, while vreg and
the plates settle. It then rises steadily to 3.9866 GHz at 60-65 ns (0.14 %), and vtop follows
it (0.3655 to 0.3659 V). That late rise is the fixed head. In its first 0.1 ns the start from the ring's clamp
pattern steps zhf about 3 mV up (zh and vtop jump at the same time), and since the filter's
bypass is off at this start, the step stays on Cf. The head's Vsg (vreg less zhf) then comes back 0.14 mV over 20-60 ns and is still rising
at the end. It moves about 7 times faster than Rf and Cf alone would move it (3.3 uV/ns on
zhf, where 3.6 mV across 400 kohm into 20 pF gives 0.45 uV/ns). Some other path, about
55 nA, carries the rest. That path is not isolated here. The heads' gate leakage and the
bypass device's off current are the candidates. In the product's start the bypass is on for
about 70 ns after en_ring on that ring (40 ns on the ring with steered heads), so the step
does not arise there, but the path sets where zhf
settles once the bypass lets go. A run of the ring alone for microseconds after the bypass
opens would show whether it is a DC leakage. That run was not made.

So the old bench's falling tone was the start's tail, not the ripple. The same quiet run
fitted on its own, over the three cycles from 4 ns, reads 2.07, 0.73 and 0.41 ps of "tone"
with no ripple at all.

**Fix: two runs and their difference.** The bench now runs its deck twice from the same
operating-point start, once with the 20 mV ripple and once with none, and reads every edge
(p0, ck0 and ck90 rising and falling, fb) as the rippled run's time less the quiet run's,
edge k against edge k. The tail is the same in both runs, so it cancels. The tone, its drift
check (the three cycles within 10 %), the TIE and the divider delay come from the difference,
and so do vreg's and vctrl's 50 MHz amplitudes. The quiet run's own tone cycles are printed
beside them (quiet_tone_cycle0-2_ps), together with the single-run reading
(single_run_p0_pp_ps), so that you can see how large the tail is. The settling drops from
30 to 4 ns. The vctrl hold still lets go at 1.1 ns. The tone on vreg is within 0.3 % of its
settled amplitude from 4 ns, after the regulator's response to the ripple's onset.

On the development runs above (the rippled run made the same way, tt, schematic), the
difference passes its check from 1.5 ns on. The tone cycles read 0.3755, 0.3738 and
0.3759 ps from 4 ns (0.55 %), and 0.3725, 0.3735 and 0.3752 ps from 2 ns (0.73 %). From 4 ns
the difference reads p0 0.776 ps pp, ck0 rising 0.869, ck0 falling 1.146, ck90 rising 0.882,
ck90 falling 1.140, the divider delay 0.200 ps pp, vreg 0.234 mV (38.6 dB) and vctrl
0.056 mV. The rippled run read alone gives 7.58 ps pp on p0, with the tail in it.

## The lock point's copies at ff_cold

With the difference in place, the first ff_cold run (`signoff sim signoff/fcpll.toml supply
--corner ff_cold` on commit db1b6fc, the re-designed ring) stopped at the lock-point check.
The whole IP ran at 3.505 GHz where the copies' curve put 4.0 GHz (band 9, vctrl 0.3034 V,
after a walk from band 6). The copies start from the ring's operating point with the
regulator at the default trim (vreg 0.5397 V at ff_cold), while the bench's trim there is 5
and the whole IP's vreg 0.5534 V. The copies' vreg was forced to 0.5534 V, but their fixed
head's gate kept its start value (0.2996 V) behind its 8 us filter, so its Vsg was 13.7 mV
high for the whole run and the curve ran 12-15 % fast. This is also why the band scan and the
lock point's copies disagreed at ff_cold (Band scan against the lock point, above). Fix: each copy
starts zhf at the operating point's Vsg on its own vreg (fcpll::supply_freqs). The band scan
already ran on its operating point's own vreg, so the spur bench's scan, which shares it, is
unchanged. On the rerun, band 6 read 3.964 GHz at 0.35 V on 0.5534 V, against 4.532 GHz
before.

A start from the ring's disabled operating point (the fallback where the running point does
not converge, met at ff_cold band 8) would run the ring's start mode, with its filter
bypassed, for tens of nanoseconds. That is not the running ring, so
the bench now stops there instead.

## The row with the difference

`signoff sim signoff/fcpll.toml supply --corner C`, schematic, open loop times 1/(1+G) of the
loop that the bench measures. ss_hot and ff_cold ran on commit dd73140 (the ring with its new
main pairs, before its steered heads):

| figure | ss_hot | ff_cold |
|---|---|---|
| jitter_pp_ps | 1.086 | 1.201 |
| tone cycles of the difference (ps) | 0.2436 / 0.2504 / 0.2501 (2.7 %) | 0.3981 / 0.4020 / 0.3995 (1.0 %) |
| tone cycles of the quiet run alone (ps) | 2.942 / 0.294 / 0.304 | 1.890 / 1.197 / 0.569 |
| p0, ck0 rise / fall, ck90 rise / fall (ps pp) | 0.521, 0.707 / 0.971, 0.717 / 0.963 | 0.808, 0.950 / 1.010, 0.963 / 1.001 |
| divider delay (ps pp) | 0.088 | 0.281 |
| vreg at 50 MHz | 0.246 mV (38.2 dB) | 0.294 mV (36.6 dB) |
| band, vctrl at the lock point, f0 | 1, 0.3184 V, 3.965 GHz | 6, 0.3782 V, 4.071 GHz |
| Icp (up / down), Kvco | 73.18 uA (75.12 / 71.24), 1.255 GHz/V | 102.85 uA (103.8 / 101.9), 1.281 GHz/V |
| 1/(1+G), H at 50 MHz | 1.109, 0.109 | about 1.146, 0.155 (below) |
| regulator's worst seed | 12: 39.51 dB against 40.48 nominal | 19: 36.72 dB against 37.48 nominal |
| core-minutes | 23.1 | about 25 (below) |

The ff_cold run's folder was emptied by the next `signoff sim` before its full print was
kept. Its summary line gives the jitter, the tone cycles, the pump's two currents and the
worst seed, and its log gives the curve from which Kvco is taken. Its 1/(1+G) and H above
were recomputed from those with the filter at the corner, C(vctrl) taken as 5-7 fF and the
detector's delay as 40-60 ps. They reproduce the printed 1.201 ps to within 0.001 ps.

At tt on the final tree (`signoff sim signoff/fcpll.toml supply --corner tt`, commit
1f8cd79, the ring with its steering switches at 12288 and 4096 fins) the row reads
1.32 ps pp. The tone cycles of the difference read 0.3793, 0.3780 and 0.3792 ps (0.34 %),
and those of the quiet run alone 1.717, 0.734 and 0.408 ps. The outputs read p0 0.783,
ck0 0.906 / 1.141 and ck90 0.902 / 1.135 ps pp (rising / falling), the divider delay 0.184 ps,
and vreg 0.234 mV (38.65 dB). The run was at band 3, vctrl 0.3925 V and f0 4.009 GHz, with
Icp 83.5 uA (84.92 / 82.08), Kvco 1.314 GHz/V, 1/(1+G) 1.135 and H 0.136. The worst seed
was 19 (38.66 dB against 39.17), and the bench cost 23.1 core-minutes (cpu_s 1386.8).
ss_hot and ff_cold were not rerun on this ring.
