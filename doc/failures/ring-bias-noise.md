# Ring: the fixed head carries its reference's noise 90 times

The random jitter row (at most 4 ps rms, a model estimate) was missed at ss_hot, 4.82 ps in
the clean-clone CI of 23a4a98, and by the review of the corners (R17) the ring's bias is read
low everywhere: the fixed head is a 90 x copy of a 20-30 uA Vgs reference with no filter, so
the reference's noise reaches vtop multiplied and coherent across the four stages.

## What you see

Development deck (build/, not a bench): ringbias alone, vctrl 0.35 V, vreg at the corner's
lock value (0.563 V tt, 0.591 V ss_hot), enr high, each head's drain on a DC source at the
ring's running vtop (0.372 V at tt, band 9; 0.42 V at ss_hot), the head's current read through
a zero-volt source and a unity CCVS, `.noise` with `.options klu=0`. Schematic; the kit's
flicker parameters are BSIM-CMG defaults, so the 10 kHz figures are a prediction.

Before (commit 22bdada), fixed head's current noise, nA/sqrt(Hz):

| corner | I (mA) | 10 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|
| tt | 2.367 | 1.047 | 0.391 | 0.380 |
| ss_hot | 2.020 | 1.084 | 0.434 | 0.423 |

The control head gives 0.058-0.060 at 10 kHz and 0.023 at 1 and 10 MHz at both corners.

## Cause

The head's current noise above the reference's flicker corner is the reference's (Nr1, Npy,
Npz, Rr, Nsk: the review's shares 33 / 22 / 22 / 16 / 4 %), multiplied by the mirror. A larger
ring current through the same mirror does not change the relative noise.

## Fix (kept)

- Rf 400 kohm from the head diode's node zh to the fixed head's gates zhf, Cf 20 pF from zhf to
  vreg (8 us, 20 kHz; R on rfac, C on cfac), so vreg ripple does not move the head's Vsg.
  Rf's own thermal noise then sets the head's noise near 1 MHz; it falls as
  1/(sqrt(Rf) Cf), so Rf is large. The heads' gate leakage through Rf (BSIM-CMG igcmod = 1)
  sets the limit: the fixed head's current at ss_hot fell 0.4 % from 200 to 400 kohm.
- A bypass of Rf (a 4096-fin PMOS, about 8 ohm) while a delayed enable ed is low, and a start
  drive on zh (copies of the head diode and follower, about 8 x, switched by rvt devices) while
  an earlier delayed enable e1 is low. e1 rises about 30 ns after enr, ed about 40 ns later on a
  slow ramp, so the copies are off while the bypass is still on, and the bypass's channel
  charge goes to zh. Both reset at once when enr falls.
- The start-up share Nps (the control branch into the reference, about 9 % of Kvco) now passes
  only while ed is low, so no vctrl path runs behind the filter.
- Nhc 820 to 916 fins for the same Kvco without Nps; the fixed head 2880 to 2944 fins to make
  up Nps's share of the current at mid-window.

After, same deck:

| corner | I (mA) | 10 kHz | 1 MHz | 10 MHz | 1 MHz ratio | 10 MHz ratio |
|---|---|---|---|---|---|---|
| tt | 2.350 | 3.231 | 0.073 | 0.022 | 5.4 | 17 |
| ss_hot | 1.973 | 1.851 | 0.071 | 0.021 | 6.1 | 20 |

The control head (916 fins) gives 0.064 / 0.026 / 0.025 at tt and 0.066 / 0.025 / 0.025 at
ss_hot.

Below the filter's corner the head is noisier than before (Rf's noise, 1.9-3.2 nA/sqrt(Hz) at
10 kHz); the loop suppresses the ring's noise there by about (f / bandwidth)^2 or more.

## Start

`uic` start with every node of ringbias at 0 V (Cf then starts at 0 V across, so zhf starts at
vreg and the fixed head off), ring and bank at tt, band 0, vctrl 0.35 V, en high, the ring's
nodes in the clamp pattern (development deck): zhf within 1.3 mV of its end at 1.2 ns and
0.2 mV at 1.5 ns; periods 194.8, 193.1, 192.5, 192.4 ps from about 1.1 ns, so within 0.4 % of
the last from the sixth cycle. While the start drive is on (the first 30 ns) the head current is
about 1 % off its running value (the copies' switch drop); a bench that starts from `uic` and
runs a few ns measures the ring in that state.

From enr rising (ringbias alone, tt, vtop on a source): the start drive holds zh within
0.1 mV of zhf, the copies turn off at about 35 ns, the bypass at about 60-100 ns; zhf then sits
0.2 mV above zh (gate leakage through Rf) and the head current moves 0.3 % over the next
microseconds.

## Attempts

| attempt | change | result |
|---|---|---|
| 1 | Rf 20 kohm, Cf 20 pF (the review's example) | 1 MHz only 2.1 x lower at ss_hot (0.203 nA/sqrt(Hz)): Rf's own noise is larger than the reference's at zh |
| 2 | Rf 200 kohm, 1 Mohm, 2 Mohm with Cf 20, 10, 5 pF | 1 MHz 0.060 / 0.053 / 0.072; the head's current fell 2 / 10 / 20 % at ss_hot (gate leakage through Rf) |
| 3 | bypass alone (512-fin PMOS), zh's own drive | a `uic` start left zhf 0.1 V high after 3 ns (ring at 1.95 GHz against 3.07) |
| 4 | start copies switched by slvt devices | their leakage into zh when off cut the fixed head 13 % at ss_hot; rvt switches: 4 % with Nps's share |
| 5 | copies at 8 x both | running 3.8 % fast during the start drive; follower copy at 7.2 x: about 1 % |

Earlier attempt (a filter on Nsk's gate, 4 kohm, 40 pF): doc/failures/model-jitter-regulator.md.

## df/dI

A 20 uA step into vtop in a running ring (ring and bank, tt, band 9, vreg 0.563 V, vctrl
0.35 V, started from the operating point with the ring's nodes in the clamp pattern; periods
from p0 - n0, a line fitted before and after the step): 3.0794 to 3.0920 GHz, 6.28e11 Hz/A at
3.08 GHz (development deck, schematic). The review's 8.24e11 Hz/A was read nearer 4 GHz; df/dI
scales with f.

## Benches

Tuning bench (`signoff sim signoff/fcpll.toml tuning --corner C`, schematic, on the commit
tagged ring-phase1):

| corner, temperature | fmin (GHz) | fmax (GHz) | overlap (%) | band_step (V) | kvco_ratio | Kvco (GHz/V) | Kvreg (GHz/V) | core-min |
|---|---|---|---|---|---|---|---|---|
| tt, 0 C | 1.319 | 4.910 | 46.4 | 0.164 | 1.036 | 1.767 | 6.22 | 6.67 |
| tt, 100 C | 1.442 | 5.090 | 41.0 | 0.179 | 1.063 | 1.503 | 3.81 | 5.42 |
| ss_hot, 0 C | 1.008 | 4.522 | 29.2 | 0.215 | 1.024 | 1.618 | 5.83 | 5.64 |
| ss_hot, 100 C | 1.086 | 4.622 | 21.7 | 0.237 | 1.049 | 1.427 | 3.69 | 3.85 |
| ff_cold, 0 C | 1.798 | 5.438 | 58.6 | 0.126 | 1.055 | 1.837 | 6.59 | 7.28 |
| ff_cold, 100 C | 1.993 | 5.710 | 54.1 | 0.140 | 1.077 | 1.540 | 3.97 | 5.32 |

Range, overlap and kvco_ratio hold at every corner and temperature. range_high at ss_hot, 0 C
is thinner than before (4.522 GHz against 4.56 in the clean-clone CI of 23a4a98): at vctrl
0.5 V the control head makes up Nps's share only at tt. band_step is still missed at ss_hot
and tt (0.237 V worst, against 0.241 before). The model bench (random jitter) was not run on
this change.
