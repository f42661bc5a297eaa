# Model: random jitter missed at tt, regulator noise through the ring's supply gain

The model bench at tt gives 10.76 ps rms from 10 kHz to 100 MHz (limit 4 ps, model,
estimate), of which the regulator contributes 10.31 ps, the ring 3.06 ps, R1 0.25 ps, the pump
0.13 ps and the detector 0.13 ps (worst at N = 12, vctrl at vpre, the corner's passives). The
ring's share comes from a stand-in for the impulse-sensitivity run (FoM -150 dB), not from a
measurement.

## Cause

The ring's frequency moves 12.7 GHz per volt of vreg (measured with vreg stepped by 20 mV,
band 8, vctrl 0.35 V) against 0.92 GHz/V of vctrl there: the supply gain of the design review
of the first loop, R11. The regulator's output noise from .noise (0.41 uV/sqrt(Hz) at
10 kHz, 85 nV/sqrt(Hz) at 1 MHz, 12 nV/sqrt(Hz) at 10 MHz) then reaches the output with little
loop suppression: the bandwidth at vpre is 5.8 to 6.0 MHz (N = 12 to 18), and the
regulator's noise, high-passed by the loop, peaks near 1 MHz at the output.

## Fix

A lower supply gain in the ring's re-cut (R11: at most 3 Kvco at lock) cuts this source by the
same factor. Next step, if that is not enough: filter vref (the ladder's tap) ahead of the
regulator.

## With the re-cut ring

Model bench on this branch (`signoff sim signoff/fcpll.toml model --corner C`, the re-cut
ring; model estimates, worst at N = 12, vctrl at vpre, the corner's passives):

| corner | total | regulator | ring | R1 | pump | detector | Kvreg | ring's FoM (estimate, used) |
|---|---|---|---|---|---|---|---|---|
| tt | 4.33 ps | 2.81 | 3.27 | 0.35 | 0.17 | 0.17 | 6.54 GHz/V | -149.8 dB |
| ss_hot | 4.25 ps | 1.11 | 4.07 | 0.35 | 0.19 | 0.29 | 4.54 GHz/V | -147.9 dB |
| ff_cold | 6.46 ps | 5.87 | 2.67 | 0.33 | 0.16 | 0.15 | 7.78 GHz/V | -150.8 dB |

The re-cut ring halves the supply gain (12.7 to 6.5 GHz/V at tt), and the regulator's share
falls from 10.3 to 2.8 ps at tt, but the row (4 ps) is still missed at every corner. Two
causes now share it: the regulator's noise through Kvreg (ff_cold, where Kvreg is 7.8 GHz/V),
and the ring's own noise: its impulse-sensitivity estimate is L(1 MHz) = -80.2 dBc/Hz at
4.05 GHz (tt), FoM -149.8 dB, worse than the specification's -153 dB floor, so the model uses
the estimate itself. The re-cut ring's node carries 0.42-0.48 pF (the sensitivity bench by hand at tt, band 3) and its white noise current
is 4.2e-21 A^2/Hz (p0, tt), about eight times the committed ring's.

Next: a lower Kvreg (R11: at most 3 Kvco) or a quieter regulator reference (vref filtered
ahead of the ldo) for the regulator's share; the ring's share needs a lower noise current per
unit of swing charge (larger swing or less device noise at the heads).

## Third round: the regulator's own noise

The clean-clone CI of b12f252 gave 4.39 ps at tt (regulator 2.89, ring 3.28), 4.70 ps at
ss_hot, and `signoff sim` gave 7.09 ps at ff_cold (model estimates).

### Cause

A development deck (bias, ladder, ldo, the ring enabled at its operating point and its bank,
band 16, vctrl 0.35 V, tt; .noise of vreg with each device's share) weighted through a
stand-in loop (N = 12, 90 uA, 1.4 GHz/V, the loop filter, Kvreg 5 GHz/V) gave 1.86 ps, of
which 1.69 ps came from the bias cell, 0.62 ps from the ladder, 0.45 ps from the ldo and
0.11 ps from the ring. The bias cell holds the ladder's top with its amplifier 2, so the
30 pF there filters nothing: the thermal noise of its divider (Rd1, Rd2, 1.6 Mohm) and of its
core reaches vref at 50-90 nV/sqrt(Hz) up to about 1 MHz, and the trim mux's 2-fin NMOS,
weakly on (85 kohm at tt, 132 kohm at ss_hot), added 35 nV/sqrt(Hz). The core's noise also
reaches vreg through ibias_ota and the OTA's tail: the 0.85 mirror passes 7.5 % of a
common-mode tail current to the gate.

### Fix

vref is filtered ahead of the OTA (Rf 100 kohm with the mux into Cf 10 pF: 135 kHz at tt,
90-220 kHz over the corners) and the tail's gate through 15 kohm into 10 pF. The mux's NMOS
went to 16 fins and its PMOS to 4, so the mux path is 18 / 27 / 10 kohm (tt / ss_hot /
ff_cold) and its PMOS slew the filter at the start. The stand-in figure fell to 0.55 ps (tail
filter at 10 kohm), of which the OTA's input pair and mirror make 0.39 ps.

The cost is the start. A development deck (ldo and ladder, iref from a source ramped to
0.596 V by 0.4 us, ibias 10 uA, 137 ohm load, en at 0.1 us; schematic) puts vreg within 1 %
at 5.8 us at tt, and still 3.8 % low at 6 us at ss_hot (about 9 us), against 1.5 us with
the unfiltered ldo. The sequencer waits 1 us (BIAS_CYCLES = 256) before it starts the ring and
the band search, so that wait must grow to about 10 us for the band search to see a settled
vreg. A trim step (13.5 mV) at 6 us is within 1 mV of its end 4.1 us later at tt, trimcal's wait.

### Attempts

| attempt | change | result |
|---|---|---|
| 1 | vref filter 50 kohm / 20 pF, tail filter, both bypassed for 1.4 us after en by PMOS switches from a one-shot (1 Mohm, 2 pF, inverters) | stand-in 0.44 ps; the regulator bench's operating points failed with the ring running and disabled; a start-up transient (development deck) stopped at tt where the bypass opened |
| 2 | mux at 2 fins measured: 85 / 132 / 41 kohm | the filter's start took 2 us: mux widened (above) |
| 3 | bypass variants: NMOS or PMOS switches, a latch on the delay node, the delay node discharging to 0 at DC | an NMOS across the tail filter, or the latch, stopped the start-up transient as the bypass opened; with the switches driven by the one-shot, the regulator bench's deck (ripple_s0, tt) found no operating point in 10 of 17 variants, the filters alone in none of 4 |
| 4 | bypass of Rf by an NMOS through a slow gate, tail filter at 10 kohm without bypass | start-up as fast as before (vreg within 0.5 % at 1.5 us, tt); model bench at tt 3.62 ps (regulator 0.82, ring 3.51); in the regulator bench the operating point with the ring running landed in the ring's common-mode latch (doc/failures/ring-common-mode-latch.md) and every mismatch seed stopped. Taken out |
| 5 | filters alone, tail at 10 kohm | regulator bench met (below); model bench at ss_hot 4.59 ps (regulator 0.53, ring 4.54); at tt its first operating point (the regulator and the enabled ring) did not converge |
| 6 | filters alone, tail at 12 kohm | model bench: tt 3.61 ps (regulator 0.81, ring 3.50), ss_hot 4.59 ps (0.52, 4.54), ff_cold 3.23 ps (1.01, 3.05); the regulator bench's nominal operating point then failed at tt, with the ring running and with it disabled |
| 7 | filters alone, tail at 15 kohm (kept) | both operating points converge at tt (the model bench's first point, and the regulator bench's with the ring running and disabled, by hand: 11 and 13 kohm and Rf 90 kohm solved the first two, 15 kohm all three); results below |

The operating points of decks that hold the enabled ring are chaotic: a 20 % change of one
resistor decides whether Newton converges (doc/failures/ring-common-mode-latch.md names one
reason, the ring's second stable state). The kept values were chosen among equivalent ones
by that; it is not a margin.

### The ring's share: its current reference

With the regulator's share under 1 ps the ring's own share is the row: 3.3-3.5 ps at tt and
4.5 ps at ss_hot, its impulse-sensitivity FoM -149.6 / -147.6 dB. Device shares of the node
noise current that the impulse-sensitivity run reads at p0 (its .noise deck of bias point 0,
tt, with each device's share): 97 % comes from the ring's bias chain, the fixed reference
(Nr1 33 %, Npy1/Npy2 22 %, Npz1/Npz2 20 %, Rr 10 %) and the replica sink Nsk (6 %), whose
current the heads multiply 90 times into vtop; the stages give 3 %. A frequency-modulation
estimate of the same source (Kvco over the heads' current gain, 7.6e11 Hz/A, and about
4-8 times p0's noise at vtop) gives L(1 MHz) near -77 dBc/Hz, close to the impulse-sensitivity
figure of -80 dBc/Hz, so the model's treatment of this source holds.

Attempt 8 (taken out): an RC from the reference's node x to Nsk's gate (4 kohm, 40 pF,
1 MHz). The node noise above 10 MHz fell 5-7 times (1 kohm / 160 pF let the reference loop
peak near 3 MHz and did less). Model bench (signoff sim, schematic, estimates): tt 2.51 ps
(ring 2.38 at the -153 dB floor, estimate -156.3 dB; regulator 0.72), ss_hot 2.52 ps (ring
2.45, estimate -156.2 dB; regulator 0.46). The node noise's own spectrum, rather than its
100 MHz-1 GHz level, gives a ring share of 1.85 ps at tt through the model's loop (development
estimate), below the floor's. It was taken out for three effects: the quadrature bench starts
the ring from `uic` with its bias nodes at 0, and the 40 pF node then took 160 ns to charge
(band 0 read 1.87 GHz, band 31 no edge); the control branch's start-up share into the
reference (Nps) carries about 9 % of Kvco, which the filter turns into a slow path, so Kvco
at the loop's crossover fell 8-9 % (tt: 1.47 against 1.60 GHz/V, band_step 0.189-0.208 V
against 0.178-0.179 V, phase margin at ss_hot 55.2 deg, lowest bandwidth 5.47 MHz) and the
loop gets a doublet near 1 MHz; the transient Kvreg rose 8 %.

Next: the reference's noise at its cause, a reference of about ten times the current (so ten
times less relative noise into the heads), or the same filter with Nps moved ahead of it
and a start that charges the filter node (a bench that starts from `uic` needs it within a
nanosecond). Then the tuning, quadrature and model benches at every corner.

### Results

Model bench on the kept ldo and ladder (`signoff sim signoff/fcpll.toml model --corner C`, two
ngspice at a time on a shared machine; model estimates, worst at N = 12, vctrl at vpre, the
corner's passives). Before: the clean-clone CI of b12f252 (tt, ss_hot) and the table above
(ff_cold, re-cut ring).

| corner | total | regulator | ring | R1 | pump | detector | Kvreg | ring's FoM (estimate, used) | before: total / regulator / ring |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.61 ps | 0.80 | 3.50 | 0.30 | 0.12 | 0.17 | 6.37 GHz/V | -149.6 dB | 4.39 / 2.89 / 3.28 |
| ss_hot | 4.59 ps | 0.52 | 4.54 | 0.31 | 0.14 | 0.27 | 4.24 GHz/V | -147.6 dB | 4.70 / 1.17 / 4.53 |
| ff_cold | 3.23 ps | 1.00 | 3.05 | 0.28 | 0.11 | 0.15 | 7.85 GHz/V | -150.0 dB | 6.46 / 5.87 / 2.67 |

The regulator's noise at vreg (the model bench's .noise at tt) fell from 84.7 to 19.3
nV/sqrt(Hz) at 1 MHz, 28.9 to 6.2 at 3 MHz and 8.6 to 3.8 at 10 MHz. The row is met at tt
and ff_cold and missed at ss_hot, where the ring's own noise alone is 4.54 ps. Phase margin
58.0 / 55.9 / 55.4 deg and lowest bandwidth 6.91 / 5.76 / 8.27 MHz (tt / ss_hot / ff_cold);
the clean-clone CI of b12f252 gave 58.0 / 56.0 deg and 6.88 / 5.77 MHz at tt and ss_hot. Regulator bench at tt (`signoff sim`, schematic, ten seeds): 38.64 dB at
50 MHz at the worst seed (39.16 nominal), line rejection 38.25 dB, vreg - vref -1.4 mV
(worst seed -3.95 mV); before, 38.51 / 39.08 / 38.28 dB and -1.4 / -3.95 mV. Supply bench at tt
(`signoff sim`, schematic, open loop times the model's worst 1/(1+G)): 1.74 ps pp, where the
clean-clone CI of b12f252 gave 1.97 ps. The tuning, loop and spur benches and the regulator
and supply benches at ss_hot and ff_cold were not run with this change.
