# ring: a stable common-mode latch that an operating point can land in

The ring has a second DC state besides its metastable point, and that state does not
oscillate. The regulator bench found it: with the vref filter in the ldo, its operating point
with the ring enabled (nominal_op, tt) solved to p0 = n0 = p2 = n2 = 0.322 V and p1 = n1 =
p3 = n3 = 0.089 V, vtop 0.345 V, where the metastable point has every node at 0.245 V and vtop
at 0.426 V. The ten mismatch seeds start from that point (it is their .nodeset), and every one
of them ran 32 ns with p0 flat at 0.322 V, so the bench stopped ("ring does not oscillate").

## Cause

In the latched state each stage's two outputs are equal, high and low in turn along the ring.
The swap that closes the ring inverts the differential signal only: for the common mode the
four stages are an even loop, a latch. The cross pairs, a quarter of the main devices, load
the common mode but cannot overcome the main devices' gain. Run by hand (the ring and bank on
a vreg source of 0.549 V, tt, vctrl 0.35 V, band 16, the latched point as .nodeset): the
operating point stays in the latch. A 2 fC kick on p0 from that point (100 uA for 20 ps)
decayed within a nanosecond, so the state is stable, not metastable.

## Effect

The IP starts the ring from its enable clamps (one differential edge pending), which the
tuning, loop and model benches show to oscillate, so the latch is not entered in normal
operation. A deck that starts the ring from an operating point with the ring enabled can land
in it, depending on Newton's path: the regulator bench's seeds did with one ldo netlist and
did not with another of the same values.

## Next step

Start such runs from the disabled ring (the enable clamps), as the regulator bench already
does when that operating point fails. A ring that cannot latch needs common-mode feedback or
cross pairs stronger than the main devices; neither was tried.
