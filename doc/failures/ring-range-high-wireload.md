# tuning: range_high missed at doubled wire loads (ss_hot, 0 C)

**What failed.** The table of margins with doubled wire loads (cwire 0.3 fF on every local
net, standing in for layout) read range_high 4.480 GHz at ss_hot, 0 C against the limit of
4.5 GHz (`signoff sim signoff/fcpll.toml tuning --at cwire=0.3e-15`, schematic, on 6b09890).
At the nominal 0.15 fF the same row read 4.507 GHz (clean-clone CI of 3d0ffe8), a margin of
0.15 %. The aim was about 2 % at 0.15 fF (4.6 GHz) and the row met at 0.3 fF.

**Where the top band's speed goes.** range_high is band 0 at vctrl 0.50 V. Running, at ss_hot,
0 C: vreg 0.562 V, vtop 0.389 V, vbot 0.078 V. The fixed head's 2-stack has 171 mV across it
(32 mV on the upper device). The steering switch Nstf drops 2.2 mV, and the foot Nft drops
78 mV. Each figure below is the frequency of the third period of band 0 at 0.50 V, 0.3 fF,
with one change made. These are hand runs of the tuning bench's own band-0 decks (the bench
cut to that band's runs, schematic, on 861dad0's ring), not signoff runs.

| change | f (GHz) | against 4.480 |
|---|---|---|
| none (cwire 0.3 fF) | 4.480 | |
| cwire 0.15 fF | 4.507 | +0.6 % |
| cwire 0 | 4.533 | +1.2 % |
| output buffers replaced by 1 kohm | 4.548 | +1.5 % |
| no band bank (its off-state capacitance at band 0) | 4.750 | +6.0 % |
| Nstf 2 x (24576 fins) | 4.427 | -1.2 % |
| Nstf 0.5 x (6144 fins) | 4.489 | +0.2 % |
| Nft 1.3 x (286 fins) | 4.533 | +1.2 % |
| Nft 2 x (440 fins) | 4.588 | +2.4 % (its fourth period 4.578) |
| fixed head 1.10 x | 4.652 | +3.8 % |
| both heads 1.10 x | 4.704 | +5.0 % |

**Cause.** The top band is current-limited. The heads have headroom (171 mV across the fixed
pair), and Nstf is near its best size: a larger switch loads vtop more than its drop costs. The
bank's off-state capacitance costs the most, but the bank is another block and that
capacitance is what the band step needs. A larger foot also speeds the ring, but it moves the
swing's centre, which the output buffers, the bank's switches and the edge symmetry are set
for. So the mend is head current. The ring's 3.3 mW leaves room for it in the 20 mW budget.

**Attempts.**

1. Both heads 1.08 x (fixed 2944 to 3180 fins, control 916 to 990), their dummy loads 1.08 x
   (Ndmf 80 to 86, Ndmc 20 to 22), commit 5bed664. Tuning bench, ss_hot, 0.15 fF (signoff
   sim, schematic): range_high 4.690 / 4.761 GHz (0 / 100 C). band_step 0.213 / 0.237 V,
   worse than the 0.211 / 0.233 V before. band_overlap 30.0 / 21.6 %, kvco_ratio 1.030 /
   1.058. Not kept. At a larger current band 0's span shrinks (its vctrl gain falls on the
   heads' headroom), so the 0-to-1 step grew.
2. Hand runs of bands 0-2 at 0.20 and 0.50 V, ss_hot, 100 C, 0.15 fF, where band_step is
   worst at the 0-to-1 pair. They reproduce the bench: 0.2328 V before, 0.2368 V with attempt
   1. Results (fixed / control fins: band_step, overlap, band 0's top at 100 C):
   3180 / 1040: 0.2281 V, 24.6 %, 4.788 GHz. 3180 / 1100: 0.2188 V, 27.8 %, 4.821 GHz.
   3180 / 1020: 0.2315 V. 3120 / 1010: 0.2288 V, 24.3 %, 4.743 GHz. 3060 / 1010: 0.2243 V,
   25.9 %, 4.714 GHz. Nft 1.3 x alone (old heads): 0.2259 V, 25.4 %, 4.663 GHz. 3060 / 1010 found no operating
   point at ss_hot, 0 C, 0.3 fF (the bench's first operating point, timestep too small at vdd).
   A larger control head raises Kvco and so the loop's bandwidth, so the smallest control
   head that holds band_step was chosen.
3. Kept: fixed head 1.06 x (3120 fins), control head 1.10 x (1010 fins), Ndmf 85 and Ndmc 22
   fins, commit 422fd7e. Figures below.

Runs on 422fd7e (tt and ff_cold at 0.3 fF on 94b0590 and bd9dac6, whose blocks and benches are 422fd7e's), schematic, signoff sim, 0 / 100 C (before: clean-clone CI of 3d0ffe8,
the last tree with the old heads; at 0.3 fF, 6b09890 at 0 C):

| corner, wire load | range_high (GHz) | range_low (GHz) | band_overlap (%) | band_step (V) | kvco_ratio |
|---|---|---|---|---|---|
| ss_hot, 0.15 fF | 4.667 / 4.743 (4.507 / 4.600) | 1.054 / 1.135 | 32.5 / 24.3 (30.9 / 23.0) | 0.206 / 0.229 (0.211 / 0.233) | 1.024 / 1.058 (1.027 / 1.048) |
| ss_hot, 0.3 fF | 4.640 / 4.717 (4.480 at 0 C) | 1.054 / 1.135 | 33.7 / 25.6 | 0.202 / 0.225 | 1.026 / 1.059 |
| tt, 0.15 fF | 5.072 / 5.219 (4.899 / 5.063) | 1.380 / 1.506 | 48.5 / 42.7 | 0.158 / 0.174 (0.163 / 0.178) | 1.045 / 1.074 (1.036 / 1.065) |
| tt, 0.3 fF | 5.050 / 5.198 | 1.380 / 1.506 | 48.6 / 42.9 | 0.157 / 0.174 | 1.044 / 1.074 |
| ff_cold, 0.15 fF | 5.611 / 5.841 (5.427 / 5.673) | 1.879 / 2.076 | 60.1 / 55.5 | 0.122 / 0.136 (0.126 / 0.138) | 1.066 / 1.090 (1.058 / 1.080) |
| ff_cold, 0.3 fF | 5.593 / 5.824 | 1.879 / 2.076 | 59.9 / 55.7 | 0.122 / 0.135 | 1.066 / 1.090 |

range_high has 3.7 % of margin at 0.15 fF and 3.1 % at 0.3 fF at ss_hot, 0 C, and every tuning row that was met before is met at both wire loads at every corner and temperature. band_step is
lower at every corner, though it is still missed at tt and ss_hot (pending). Kvco at the band
holding 4 GHz is 1.72 / 1.42 GHz/V at ss_hot, 1.78 / 1.51 at tt and 1.89 / 1.57 at ff_cold.
At ff_cold, 100 C, the third periods read the chord gains 1.95 % off the settled runs (the
bench settles every band of the window above 2 %, which costs about twice as much). The
start-up bench was not run at 0.3 fF.

Start-up bench (signoff sim on 422fd7e): startup_ok 1 at tt, ss_hot and ff_cold. vreg at
en_ring is 0.36 / 0.55 / 0.34 % from its final value at tt / ss_hot / ff_cold (0.34 / 0.54 /
0.32 % on ba5c441, limit 1 %), and the period error from cycle 5 is 0.38 / 0.41 / 0.40 %
(0.34 / 0.36 / 0.37 %). So the resized dummy loads hold vreg's step at en_ring where it was.

**Fix.** blocks/ring.sp, ringbias: Nhf1 and Nhf2 3120 fins, Nhc 1010, Ndmf 85, Ndmc 22. The
heads carry about 7 % more current, about 0.2 mW more from VDD at tt. That is an estimate
from the sizes: the loop bench, which measures power (3.27 mW at tt before), was not run.

Model bench, ss_hot (signoff sim on 422fd7e, schematic, with the model's estimates): random
jitter 1.433 ps (1.49 ps in the clean-clone CI of 3d0ffe8), an estimate, since ngspice's
devices are silent in transient. Phase margin 59.0 deg (58.9), loop bandwidth 10.53 MHz
(10.27), gamma_dc_ratio 0.431.

**Quadrature at ss_hot: not measured.** The quadrature bench at ss_hot (signoff sim on
422fd7e) stopped on its own return check. At 4.0 GHz (band 2, vctrl 0.433 V) the nominal
segment, run again after the 30 seeds, read 0.102 deg away from the first run (the check's
limit is 0.1 deg). So the row has no figure there. On 3d0ffe8, with the old heads, the same
bench passed that check and read 1.777 deg. The seeds' spacings in the bench's log give about
1.65 deg at 3 sigma at 4.0 GHz, against the 3 deg limit. That is a reading by hand, not the
bench's figure, and 4.5 GHz was not measured. The nominal segment's spacings still move by up
to 0.05 deg a cycle at its end, so the check sits at the edge of the segments' settling. The point
the bench picks for 4.0 GHz moves with the ring's speed (here band 2 at 0.433 V). The same check read 0.106
deg at the slow-device crossing (doc/failures/crossing-quadrature.md). Not mended here: the
quadrature bench is outside the ring.
