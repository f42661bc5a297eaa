# bandbank: 25 % overlap at ss_hot against the range at ff_cold

**What failed.** With a 12 fF unit the top band step at ss_hot was 5.8 % of frequency while
ff_cold's step was only 3.0 %: sizing the unit for the range at ff_cold (band 31 at 0.2 V
under 2.6 GHz) made the top step at ss_hot larger than 0.75 of its band's span (about 8.6 %),
and sizing for the overlap left ff_cold's lowest band near 2.9 GHz.

**Cause.** The bank's ideal capacitors scale with cfac (1.2 at ss_hot, 0.8 at ff_cold) while
the node's own capacitance is MOS, which grows at ff_cold (lower Vt, more of the swing in
inversion): the relative step at ss_hot is about 1.9 times that at ff_cold. Kvco/f0 was also
lowest at ss_hot (0.23 /V with an slvt fixed foot), which narrowed the bands there.

**Fix.** The fixed head and foot in rvt, so that the fixed part weakens at ss like the
controlled part: Kvco/f0 0.29 /V at ss_hot, 0.33 at ff_cold (band spans 8.6 % and 10 %);
the unit set to 15.5 fF, the node load to place band 0 near 5 GHz at ss_hot. Top-band overlap
27 % at ss_hot; the range is 2.66 GHz (ff_cold, 0 C) to 4.95 GHz (ss_hot, 100 C), about 2 %
short of the 2.6-5.0 GHz aim at each end and 10 % inside the hard limits (3.0, 4.5 GHz).
A wider range needs a smaller cfac-driven disparity (part of the node capacitance as ideal C
would widen the corner spread more than it narrows the disparity), not more bits.

## Band step: 5 binary bits with the present skew (design review of the first loop, R12)

The project's band_step row (at most 0.15 V of vctrl from one band to the next) is missed
with the committed ring and bank. Tuning bench, schematic, committed ring (the re-cut of
doc/failures/ring-recut.md is not in), `signoff sim signoff/fcpll.toml tuning` and runs by
hand at ff_cold:

| corner, temperature | band_step_max_v | top step (band 0 to 1, at mid-window) | union of the band centres |
|---|---|---|---|
| tt, 0 C | 0.148 V | 5.2 % | 2.74 |
| tt, 100 C | 0.174 V | 4.8 % | 2.64 |
| ff_cold, 0 C | 0.115 V | 3.6 % | 2.22 |
| ff_cold, 100 C | 0.133 V | 3.4 % | 2.14 |
| ss_hot, 0 C | 0.182 V | 6.9 % | 3.33 |
| ss_hot, 100 C | 0.212 V | 6.4 % | 3.20 |

A binary bank's largest relative step is its top one, x = Cu / C0, and the union of its
band centres is about 1 + 31 x. The step is largest at ss_hot, where the ideal bank grows
(cfac 1.2) while the ring's MOS capacitance shrinks, and the union must be largest at
ff_cold, where the opposite holds: x at ss_hot is 1.8 to 1.9 times x at ff_cold. To reach
3.0 GHz at ff_cold from a top band that must clear 4.5 GHz at ss_hot (a spread of about 1.2
at the top between them) the union at ff_cold must be at least 1.5 x 1.2 = 1.8, so x at
ff_cold at least 2.6 % and x at ss_hot about 4.7 %. With the ring's gain at the lock point
there (Kvco/f0 about 0.27 /V) that is 0.17 V, over the limit with no margin left for the
range. So 5 binary bits cannot hold the band step and the range together while the skew
stays.

Smallest change proposed: remove the skew, not add a bit. Make the bank's unit a MOS
capacitor of the same kind as the ring's node load (switched as now), so that the bank and
the node move together over the corners. With x the same at every corner, x of about 3 %
(union 1.9 with 5 % margin on the range) gives about 0.11 V at Kvco/f0 0.27 /V. A sixth bit
would also do it but changes the bank's ports, the top level and the controller.

## Third round: the bank for the re-cut ring

With the re-cut ring (current-source heads, doc/failures/ring-recut.md) and the 15.5 fF unit,
the tuning bench gave band_step_max_v 0.178-0.179 V at tt and 0.229-0.230 V at ss_hot (limit
0.15 V), with fmin 1.96-2.18 GHz at ff_cold. Each attempt below was judged against the rows of
the task: at every corner and both temperatures band_step at most 0.15 V, fmin at most 3.0 GHz,
fmax at least 4.5 GHz, overlap at least 10 %, kvco_ratio at most 1.5.

What the re-cut ring's runs say (fit of 1/f at the centre of each band to the five bits, the
six tuning runs of the re-cut ring, schematic): the node's own capacitance is 10.5-11.0 units
at ss_hot and 18.8-19.8 units at ff_cold, so the relative step is 1.8 times larger at ss_hot;
and bit 0 counts only 0.87 (ss_hot) to 0.74 (ff_cold) of a unit of bit 4, so the steps where
bit 0 turns off and a larger bit on (1 to 2, 3 to 4, 7 to 8, 15 to 16) were larger than the top
one (at ff_cold, 0 C: 0.140 V against 0.127 V).

Bank-alone decks (development, not committed: the bank, its eight nodes driven by sines of
0.165 V around 0.245 V, vreg from a source; capacitance from the fundamental of the node's
current; schematic):

| deck | bit 0 per unit | bit 1 per unit | bit 3 per unit | off, code 0 |
|---|---|---|---|---|
| 15.5 fF ideal unit, ff_cold 0 C, 3 GHz | 10.05 fF | 11.53 fF | 12.10 fF | 10.61 fF |
| NMOS unit 64 fins, ss_hot 100 C, 4 GHz | 1.45 fF | 1.81 fF | 2.29 fF | 8.49 fF |
| NMOS unit 64 fins, ff_cold 0 C, 4 GHz | 1.87 fF | 2.21 fF | 2.94 fF | 11.47 fF |
| NMOS unit 200 fins, 8-fin switch, pull-up stacks 4/2/1/1/1, ss_hot 100 C, 4.5 GHz | 7.02 fF | 7.25 fF | 7.41 fF | 4.53 fF |
| the same, ff_cold 0 C, 3 GHz | 9.25 fF | 9.42 fF | 9.76 fF | 7.23 fF |
| NMOS unit 200 fins, 1 pmos_sram fin pull-up, ff_cold 0 C, 3 GHz | 7.55 fF | 8.97 fF | 9.79 fF | 8.95 fF |
| NMOS unit 200 fins, 1 rvt fin with 48k/24k/12k x rfac on bits 0-2, ff_cold 0 C, 3 GHz | 9.52 fF | 9.64 fF | 9.76 fF | 5.53 fF |

The weak bit 0 is its pull-up: one rvt fin for every bit, so the off plate's R*C is 16 times
shorter on bit 0 than on bit 4; at ff_cold the fin is strong enough that about a fifth of bit
0's capacitance stays on the node while it is off.

| attempt | change | result | cause of the miss |
|---|---|---|---|
| 1 | ideal unit scaled, five binary bits (estimate from the fit above, not simulated) | unit near 8 fF: band_step 0.137 V at ss_hot, 100 C, but fmin 3.09 GHz at ff_cold, 100 C | the 1.8 skew between ss_hot and ff_cold |
| 2 | ideal unit with super-binary upper bits (estimate, optimised) | weights 1, 2.04, 4.17, 8.62, 17.7 at 8.3 fF: band_step 0.14 V, fmin 2.94 GHz | 2 % margin on fmin against a fit good to about 1 %; dropped |
| 3 | the unit as an NMOS gate capacitor, 200 fins, switch 8 fins a unit, pull-ups as 4- and 2-stacks on bits 0 and 1 | bank alone: bit 0 at 0.95 of a unit, and the unit moves 1.3 times from ss_hot to ff_cold (the ring's node 1.2 times): skew gone | the tuning chain's operating point failed at ff_cold, 0 C, band 1 (transient op, time step too small): the off stack's inner nodes float |
| 4 | as 3 with one pmos_sram fin as pull-up | bit 0 at 0.77 of a unit at ff_cold | no weaker than the rvt fin; dropped |
| 5 | as 3 with one rvt fin and a resistor in series on bits 0-2 (48k, 24k, 12k x rfac) | bank alone: bit 0 at 0.975 of a unit at ff_cold; the operating point converges; every row met at ss_hot and ff_cold (tables below) | band_step 0.147 V at ff_cold, 100 C: no margin |
| 6 | as 5 with a resistor on every bit (48k/2^k x rfac), a pull-up PMOS of 2^k fins and the unit at 180 fins | bands 0-2 at 0.20 V drift 5-6 % between the halves of the window (ss_hot 0 C, ff_cold 100 C, by hand); the 1-2 step read 0.161 V at ff_cold, 100 C | the plates settle far slower after the start; not understood; dropped |
| 7 | as 5 with the unit at 180 fins | see the last table | |

Attempt 5 in the tuning bench by hand, bands 0, 1, 2, 3, 4, 8, 15, 16 and 31 only
(FCPLL_TUNING_CODES, development; schematic):

| corner | band 0, 0.20 / 0.50 V | band 31, 0.20 / 0.50 V | steps 0-1, 1-2, 2-3, 3-4, 15-16 | kvco_ratio | Kvreg |
|---|---|---|---|---|---|
| ss_hot, 100 C | 4.513 / 4.941 GHz | 2.055 / 2.223 GHz | 0.123, 0.128, 0.116, 0.125, 0.100 V | 1.146 | 3.93 GHz/V |
| ff_cold, 0 C | 5.376 / 5.947 GHz | 2.344 / 2.552 GHz | 0.126, 0.122, 0.114, 0.118, 0.100 V | 1.076 | 6.68 GHz/V |

The top steps are now alike at the two extreme corners (0.12-0.13 V), as the skew is gone.
Band 0 at 0.20 V reads 1.1-1.2 % lower in the second half of its window than in the first (the
measure's drift warning; the ideal bank's runs drifted up to +1.2 % at ss_hot, 100 C, and
-0.6 %): the off plates behind the resistors settle over about a nanosecond after the bench's
start.

Attempt 5 in the tuning bench (`signoff sim signoff/fcpll.toml tuning`, all 32 bands, commit
45329c5, schematic):

| figure | ss_hot 0 C | ss_hot 100 C | ff_cold 0 C | ff_cold 100 C |
|---|---|---|---|---|
| fmin, GHz (at most 3.0) | 1.993 | 2.055 | 2.344 | 2.478 |
| fmax, GHz (at least 4.5) | 4.875 | 4.941 | 5.948 | 6.161 |
| band overlap, % (at least 10) | 60.9 | 59.4 | 60.5 | 51.2 |
| band_step_max, V (at most 0.15) | 0.117 | 0.128 | 0.126 | 0.147 |
| kvco_ratio_max (at most 1.5) | 1.222 | 1.146 | 1.167 | 1.109 |
| Kvco, GHz/V | 1.38 | 1.18 | 1.33 | 1.12 |
| Kvreg, GHz/V | 6.03 | 3.27 | 6.19 | 3.76 |
| cpu_core_min | 16.92 | 15.94 | 15.00 | 14.59 |

The largest step at ff_cold, 100 C is the top one: the ring's gain there is the lowest of the
corners (the span of a band over 0.20-0.50 V is 0.24-0.29 of its frequency per volt, against
0.29-0.34 at 0 C), so the unit was cut to 180 fins (attempt 7). The MOS unit also lifts
kvco_ratio from 1.03-1.08 to 1.11-1.22 (its capacitance follows the swing, which moves a
little with vctrl). The bench's CPU grows from 11-12 to 15-17 core-minutes a temperature:
more bands now hold some of 3.0-4.5 GHz, and each is run at five levels of vctrl.

The drift: with the MOS unit the frequency of the low bands falls by 1.1-1.45 % between the
first and second half of the bench's window (ss_hot 0 C: 34 of 113 runs beyond 1 %; ff_cold:
bands 0-2 at 0.20 V), where the ideal bank's runs stayed within 0.6 % but one. It is largest
with the most bits off and nil at band 31, so it comes from the off plates settling after the
start; the measured frequency is the mean over the window, so the low bands read up to about
0.7 % above their settled value. Next step: find what moves the off plates (attempt 6 made it
worse, against the expectation), or a longer window in the tuning bench for these bands.

Attempt 7 (unit 180 fins, commit 19db3e8) in the tuning bench (`signoff sim
signoff/fcpll.toml tuning --corner C`, all 32 bands, schematic; the first ff_cold run was cut
off when its two ngspice processes died at the same second with nothing in their logs, while
the machine was out of memory, and was run again):

| figure | tt 0 C | tt 100 C | ss_hot 0 C | ss_hot 100 C | ff_cold 0 C | ff_cold 100 C |
|---|---|---|---|---|---|---|
| fmin, GHz (at most 3.0) | 2.268 | 2.368 | 2.106 | 2.170 | 2.480 | 2.622 |
| fmax, GHz (at least 4.5) | 5.334 | 5.465 | 4.868 | 4.937 | 5.940 | 6.156 |
| band overlap, % (at least 10) | 66.7 | 59.4 | 64.9 | 61.3 | 63.6 | 55.9 |
| band_step_max, V (at most 0.15) | 0.107 | 0.123 | 0.106 | 0.117 | 0.113 | 0.134 |
| kvco_ratio_max (at most 1.5) | 1.142 | 1.150 | 1.226 | 1.163 | 1.181 | 1.143 |
| band nearest 4 GHz at 0.35 V (N = 16) | 7 | 9 | 5 | 5 | 11 | 13 |
| Kvco there, GHz/V | 1.41 | 1.20 | 1.36 | 1.20 | 1.33 | 1.12 |
| Kvreg there, GHz/V | 6.23 | 3.76 | 5.86 | 3.76 | 6.16 | 3.76 |
| runs drifting beyond 1 %, worst | 21 of 121, -1.26 % | 5 of 121, -1.47 % | 34 of 118, -1.51 % | 5 of 118, -1.33 % | 7 of 124, -1.16 % | 5 of 127, -1.55 % |
| cpu_core_min | 12.57 | 11.80 | 14.83 | 14.17 | 12.30 | 12.19 |

Every row of the task is met at every corner and both temperatures; the least margins are
band_step 0.134 V at ff_cold, 100 C (11 %), fmin 2.62 GHz at ff_cold, 100 C (13 %) and fmax
4.87 GHz at ss_hot, 0 C (8 %). The drift above stands (next step in the section before).
Kvreg is 2.7-4.6 times Kvco (R11): the ring's supply gain was not worked on in this round.

Planted fault bank_bit_swap (tests/faults/bank_bit_swap.patch: bit 1's and bit 2's buffers
take each other's input), by hand on a patched copy: `FCPLL_CORNER=tt
FCPLL_TUNING_CODES="0 1 2 3 4 5 6 7" tclsh benches/tuning.tcl` (bands 0-7 only, 2.4
core-minutes, schematic) gives band_overlap_pct -6.7 % and band_step_max_v 0.319 V, against
the limit's 10 %; the whole bench with the patch runs in signoff's fault check.

## The MOS-unit bank taken back out (quadrature)

The quadrature bench (30 named seeds, every device of ring, bank, buffers and tap with
delvtrand) with the MOS-unit bank and the re-cut ring (`signoff sim signoff/fcpll.toml
quadrature --corner C`, schematic): 3.90 deg at tt, 3.72 at ss_hot, 2.96 at ff_cold at 3 sigma
(limit 3; nominal error 0.04 deg). The same bench with the re-cut ring and the ideal-capacitor
bank: 2.26 deg at tt. The quadrature row was met before, so the product keeps the
ideal-capacitor bank and band_step stays open. Likely cause, not yet shown by a run: the
switched-off units' plates float on a weak pull-up and settle to a level that each seed's
devices set (the drift above), and a MOS capacitor's value moves with its bias, so each ring
node carries a different capacitance. Next: a MOS unit whose off plate is held hard (a
stronger pull-up at the cost of band 0's top frequency), then the quadrature bench first.

## Attempt 8: a segmented bank, the same 5-bit code

With the ring's main pairs at P 580 / N 400 fins and the ideal-capacitor binary bank (15.5 fF
unit), the tuning bench (`signoff sim signoff/fcpll.toml tuning --corner C`, schematic, commit
a83b0d0) gives band_step_max_v 0.163 / 0.177 V at tt, 0.213 / 0.232 V at ss_hot and 0.126 /
0.138 V at ff_cold (0 / 100 C), while fmin is 1.33-2.00 GHz at every corner (limit 3.0): the
bank spans far more than the range needs, and its largest relative step is its top one. The
binary bank's relative step falls from x at band 0 to x / (1 + 30 x) at band 31, so most of the
range's steps are much smaller than they need to be.

What was tried: the code k = 8 m + l (segment m = b4 b3, step l = b2 b1 b0) adds
C(k) = 8 (u_0 + ... + u_{m-1}) + l u_m, u_m = u_0 1.38^m, u_0 = 0.42 units (6.51 fF): the step
grows with the segment, so the relative step stays nearly even over the range. Each node
carries a 1-2-4 bank of u_0 on b2 b1 b0; for each threshold t = 1, 2, 3 (m >= t: b4 or b3, b4,
b4 and b3) a capacitor 8 u_{t-1} and a 1-2-4 bank of u_t - u_{t-1} on the same bits and the
threshold (NAND2 and an inverter on vreg, 9 gated bits and 3 thresholds shared by the eight
nodes): 15 capacitors a node, 22.1 units at code 31 against the binary bank's 31. The code,
its ports and the controller's binary search are unchanged (C(k) rises with k). The smallest
capacitors (u_1 - u_0 = 0.16 units) would stay on the node through the one-fin pull-up (bit 0
of the binary bank already kept about a fifth of its unit: a fit of the bands gives an off
capacitor c / (1 + (k c)^2) with k about 2 per unit at tt), so every pull-up has a resistor of
24 kohm x 15.5 fF / C x rfac in series: R C of every off plate is about 0.37 ns, 9 radians at
4 GHz. Switches 16 slvt fins a 15.5 fF, at least 2. The sizes came from a fit of the binary
bank's 32 bands at each corner and temperature (1/f linear in the node's capacitance, with the
off capacitors' residue; development estimate, not a simulation), which put the worst step at
0.111 V (ss_hot, 100 C), fmin at most 2.43 GHz (ff_cold, 100 C) and fmax at least 4.62 GHz
(ss_hot, 0 C).

Tuning bench at ss_hot on it (`signoff sim signoff/fcpll.toml tuning --corner ss_hot`,
schematic, commit a83b0d0 with the segmented bank in place of blocks/bandbank.sp):

| figure | ss_hot 0 C | ss_hot 100 C | binary bank, 0 / 100 C |
|---|---|---|---|
| fmin, GHz (at most 3.0) | 1.298 | 1.387 | 1.015 / 1.089 |
| fmax, GHz (at least 4.5) | 4.539 | 4.618 | 4.529 / 4.614 |
| band overlap, % (at least 10) | 66.3 | 64.6 | 30.1 / 23.3 |
| band_step_max, V (at most 0.15) | 0.104 | 0.109 | 0.213 / 0.232 |
| kvco_ratio_max (at most 1.5) | 1.067 | 1.106 | 1.014 / 1.048 |
| kvco_reading_error, % | 6.24 | 7.31 | 0.90 / 1.25 |
| Kvco, GHz/V | 1.71 | 1.48 | 1.64 / 1.46 |
| Kvreg, GHz/V | 6.32 | 4.15 | 5.87 / 3.68 |
| cpu_core_min | 21.41 | 18.57 | 4.26 / 4.10 |

The steps are even: 0.068-0.104 V over the 31 steps at 0 C. band_step is met at the worst
corner with 27 % to spare, and every other row of the tuning bench holds there. fmax moved
only 0.2 % (the fit expected 2 %: the smaller bank's switches and the resistors did not
lighten band 0 as much as the fit assumed), so range_high at ss_hot, 0 C stays thin: on the
merged tree with the ring's steered heads (af00c0b) the binary bank reads 4.507 GHz there
(tuning bench, signoff sim), and the segmented bank was not run on that tree.

Why it is not in the product this round:
- the third periods read the chord gains of the band holding 4 GHz 6.2-7.3 % off the settled
  runs (0.9-1.25 % with the binary bank), so the bench settles every band of the window, and
  several settled runs drift more than 0.2 % and are made again longer (11 of 33 at 0 C, 6 of
  39 at 100 C; the period still grows by about 0.05 ps a period after 24 periods, band 0 at
  0.35 V): the tuning bench costs 18.6-21.4 core-minutes a temperature against 4.1-4.3. The
  slow settling comes with the new bank, and not from its resistors: the tuning bench by hand
  at ss_hot, 0 C, bands 0 1 2 3 8 (`FCPLL_CORNER=ss_hot FCPLL_TEMP=0 FCPLL_TUNING_CODES="0 1 2
  3 8" tclsh benches/tuning.tcl`, development, schematic) with the same bank but no resistors
  read band 0 at 0.25 V still drifting 0.42 % and, eight periods longer, 0.23 %, and stopped
  there (band 0 at 0.20 V also fell from 4.037 to 3.764 GHz, the small capacitors left on the
  node); with the binary bank the same run's settled runs (band 1) drift 0.004-0.06 % and its
  third periods read within 0.9 % of them (1.87 core-minutes). In the segmented bank the third
  period reads 0.3-1.2 % above the settled run in the bands of segment 0 (all three coarse
  capacitors off) and 0.1-0.4 % from band 8 on (the first coarse capacitor on), so the slow
  node is on the coarse capacitors' side (their off plates or the weak gates t1 and t3 that
  hold 430-820 switch fins off), not yet shown by a run of those nodes;
- the tuning bench at tt and ff_cold, the bank bench (bank_step) and the quadrature bench were
  not run on it (the MOS-unit bank of attempts 5-7 met band_step and then missed quadrature).

Next: a run of the bank's plates against time to find the slow node (a smaller resistor only
where the capacitor is small, or none on the coarse capacitors), then the tuning bench at tt
and ff_cold, the bank bench and the quadrature bench at every corner; the planted fault
bank_bit_swap (bits 1 and 2 swapped at the buffers) applies to the segmented bank unchanged
(checked with `patch --dry-run`, offset 4 lines) and gives steps u, 3u, u, -3u in every segment.
