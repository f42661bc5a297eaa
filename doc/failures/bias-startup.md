# Bias: the start from en aborts in ngspice

This note gives the cause that the open note bias-enable-transient.md did not find.

## What failed

Bias, ladder and ldo on 70 ohm, en stepped from 0 to VDD: ngspice stopped with "timestep too
small" within half a nanosecond of the edge, naming the bias block's enable inverter output
or VDD. It did so at tt with a 1 ns ramp and with a 20 ps edge through 50 ohm (the
controller's own edge), at a largest step of 0.1 ns. Every run that started from the
operating point with en high converged.

## Cause

Two causes, found by cutting the block down device by device (development decks, bias,
ladder and ldo, 300 ns from en at 0.1 ns largest step, all three corners):

1. The core and amplifier 1 alone (no start-up path, no disable devices) abort once they
   start. With a 10 ps largest step the run goes through, and shows why: after the start
   the core's diode node and the amplifier's output pg ring near 15 GHz, still 1 mV after
   1.5 ns. The loop's two poles, at pg and at the core's nodes, were of the same order,
   because the MOS capacitor on pg (Ncp1, 8 fins) was too small to be the dominant pole.
2. ngspice's default charge tolerance (chgtol, 1e-14 C) is a hundred times the charge on an
   ASAP7 logic node (0.15 fF at 0.7 V is 1e-16 C). The truncation-error control then does
   not see a logic node at all, and lets the step grow to its largest value across the
   switching of an inverter. Two plain 2-fin inverters with a 1 ns input ramp abort in the
   same way at a 0.1 ns largest step. Once Newton fails inside such a step, the retries fail
   down to the smallest step. With chgtol at 1e-17 C the same two inverters run.

## Fix

- Circuit: Ncp1 (pg to VDD) goes from 8 to 512 fins. pg is then the dominant pole of
  amplifier 1's loop, and the ring at the start is gone. It also ties pg more firmly to VDD
  at 50 MHz.
- Decks that start the block from en (the start-up bench) set chgtol=1e-17.

| case (300 ns from en, 0.1 ns largest step, chgtol 1e-17) | Ncp1 8 fins | Ncp1 512 fins |
|---|---|---|
| tt, 1 ns ramp / 20 ps edge | runs / runs | runs / runs |
| ss_hot, 1 ns ramp / 20 ps edge | runs / runs | runs / runs |
| ff_cold, 1 ns ramp / 20 ps edge | aborts / runs | runs / runs |

At the default chgtol the 8-fin block aborts at tt with either edge. With 512 fins a 20 ps
edge runs at every corner, but a 1 ns ramp still aborts at every corner, so the charge
tolerance is needed as well.

The bias bench (signoff sim, tt, Ncp1 512 fins) gives vref_drift 0.121 % (0.12 % before).
It is a DC sweep, so the capacitor does not enter it.

## Runs after the fix

- The start-up bench starts the bias block from en_reg inside the whole IP (20 ps edge through
  50 ohm, gear, chgtol 1e-17). With this netlist it ran through at tt, ss_hot and ff_cold
  (signoff sim, tt on c6c06a2, ss_hot and ff_cold on d0b09bf) and at both crossings.
- Regulator bench (signoff sim, tt, on e8c46e0, before the filtered ring): the runs that
  completed read as before. The nominal ripple run read 39.15 dB (38.6 dB in the README's
  run of 6eb9f5f), seeds 11-16 read 38.83-39.86 dB, and vreg - vref was -4.0 to +1.5 mV.
  Seed 17's operating point with the ring enabled then landed in the ring's common-mode
  latch (p0 = n0 = 0.322 V), so the bench stopped with "ring does not oscillate" and gave
  no figure (doc/failures/ring-common-mode-latch.md). Whether a seed lands there depends on
  Newton's path, which any change to the chain's netlists moves. The regulator bench was
  not run on the merged tree.
