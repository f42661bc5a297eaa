# ldo: ripple cancellation at the output costs the whole load current again

What failed: a replica of the pass device (1/100) into an NMOS diode, mirrored 100x as a sink
on vreg, cancels the pass device's ripple current only when the sink's DC current equals the
pass current: PSRR at 50 MHz went from 24 to 34 dB at tt while the supply current doubled
(8.4 -> 17.7 mA). A DC split of the replica current (a low-passed copy sunk beside the diode)
needs a pseudo-resistor of >10 Mohm; in ASAP7 the gate leakage of the sink is of the same
order and the split node sat 0.3 V off.

Cause: a current mirror copies DC and ripple in the same ratio; the ripple is only 0.5 % of
the DC, so exact cancellation at the output needs the full DC copy.

Fix: cancel at the gate instead (a tiny current there moves the whole pass current): the
diode replica load plus the feed-forward transconductor now in blocks/ldo.sp.
