# bias: vref drifts 1.76 % with fast devices and R x1.2

What failed: the bias bench at fast devices with R and C x1.2 (`signoff sim ... bias --corner
ff_cold --at rfac=1.2 --at cfac=1.2`, make crossings on commit 57de774 and again on the merged
tree with the re-designed ring, 86d6f3b, with the same figures; schematic) prints
vref_drift_pct = 1.759 against the project row's 1 %. vref at trim code 4 falls from 0.5020 V
at 0 C to 0.4846 V at 100 C, where ff_cold itself holds 0.5430-0.5437 V (0.066 %). The other
three crossings hold: 0.062 % (slow, 0 C), 0.043 % (fast, 100 C, 0.665 V) and 0.212 % (slow,
R x0.8).

Cause: V(iref) = 1.6 V(a) - 0.6 V(nr) balances a rise of V(a) against the rise of V(nr). V(a)
is the diode's Vgs at the core's current, which rises about 40 % over 0-100 C, and it rises
with temperature only while the diode is in moderate inversion. The core's current goes as
about rfac^-1.6, so R x1.2 with fast devices (low threshold) takes the diode deep into weak
inversion, where its Vgs falls with temperature at a PTAT current. The bench's nodes, printed
from a copy of the bias bench on 57de774 (by hand, schematic), show it:

| case | V(a) 0 / 100 C (V) | V(nr) 0 / 100 C (mV) | V(iref) 0 / 100 C (V) |
|---|---|---|---|
| ff_cold (R x0.8) | 0.3970 / 0.4063 | 88.5 / 123.4 | 0.5875 / 0.5882 |
| ff_cold, R x1.2 | 0.3642 / 0.3590 | 73.1 / 100.5 | 0.5431 / 0.5243 |
| ss_hot (R x1.2) | 0.4142 / 0.4230 | 90.0 / 124.2 | 0.6125 / 0.6118 |
| ss_hot, R x0.8 | 0.4667 / 0.4783 | 118.9 / 150.9 | 0.6520 / 0.6493 |

V(a)'s rise over 0-100 C goes from +9.3 mV to -5.2 mV, and 1.6 times that change is most of
the 19 mV that V(iref) loses. The same pairing also sets the level: at fast devices and R x1.2
vref sits 7.5 % below ff_cold's at code 4, and the pump bench there picks code 7, the trim's
top, for 0.539 V (make crossings, pump bench, ff_rc1v2, 10b2855), so the trim no longer reaches
0.55 V at that crossing.

Attempt 1 (a copy of the tree on 57de774, by hand, bias bench): twice the diode's current
density (Nn1 1 fin, Nn2 8 fins, the tails Nt1-Nt3 1 fin each), to keep the diode in moderate
inversion at the fast end. The drift at fast devices and R x1.2 stayed at 1.789 % (now rising,
0.5850 to 0.6063 V), and ss_hot moved from 0.062 to 0.162 %, so it was not taken.

Attempt 2 (by hand, the bias bench's deck on a copy of the bias block, on 8f3df60's other
blocks, schematic): the diode, its K = 8 partner and the three tails that copy it as 2-stacks of
3 fins (24 for the partner), so the diode runs at 1.33 times its current density (attempt 1's
twice overshot) and with twice the length. vref_drift at code 4 / vref at 0 and 100 C:

| case | as built | attempt 2 |
|---|---|---|
| tt | 0.121 % (0.5507 / 0.5493 V) | 0.853 % (0.5971 / 0.6074 V) |
| ss_hot | 0.062 % | 0.065 % |
| ff_cold | 0.066 % (0.5430 / 0.5437 V) | 1.315 % (0.5913 / 0.6071 V) |
| fast devices, 0.665 V (0-100 C) | 0.043 % | 0.511 % |
| fast devices, R and C x1.2 | 1.759 % (0.5020 / 0.4846 V) | 0.700 % (0.5361 / 0.5287 V) |
| slow devices, R and C x0.8 | 0.212 % | 0.224 % |

The crossing is met, but ff_cold now rises with temperature and misses, and vref moves up by
about 9 % at the fast corners (0.55 V would then lie near the trim's code 1, its step about
15 mV, leaving almost no codes below it), so it was not taken. Two densities either side of the crossing's null confirm the cause: the diode's
temperature coefficient follows its inversion level, which moves with rfac by about 1.9 times
between fast devices with R x0.8 and x1.2, so no single density holds both.

Not mended: the balance itself depends on the diode's inversion level, which the ratio of the
core resistor to the devices sets. A mend needs a core whose Vgs term keeps its inversion level
over rfac and process (for example a current set by a device-referenced source rather than Rb
alone), which moves the block's figures at every corner and is not a small change. The row
stays listed under the pending row `crossings`.
