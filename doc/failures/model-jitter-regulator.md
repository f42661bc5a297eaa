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
