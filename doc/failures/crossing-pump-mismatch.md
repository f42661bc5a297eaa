# pump: up/down mismatch 13.7 % at slow devices with R x0.8

What failed: the pump bench at slow devices with R and C x0.8 (`signoff sim ... pump --corner
ss_hot --at rfac=0.8 --at cfac=0.8`, make crossings on commit 57de774 and again on the merged
tree, 10b2855, with the same figures; schematic) prints
icp_mismatch_ends_max_pct = 13.66 at vctrl 0.45 V against the project row's 10 %: up 93.85 uA,
down 107.6 uA. At 0.25 V it is +2.0 % and at 0.35 V -4.5 %. At ss_hot itself the worst is
6.79 % at 0.45 V (clean-clone CI of f8ff97f).

Cause: the bias block makes the pump's current go as 1/rfac, so that Icp x R1 holds over the
passives' spread. R x0.8 with slow devices therefore asks about 104 uA of the pump, 1.5 times
its current at ss_hot, from the same up source at 0.665 V and 100 C. The up current falls as
vctrl rises (104.5, 101.7 and 93.85 uA at 0.25, 0.35 and 0.45 V) while the down current
rises, which reads as the up source leaving saturation at the top of the window, where its
drain-source voltage is least and its larger overdrive needs more (its node voltages were not
printed in this run). The other crossings hold: 6.45 % (slow, 0 C), 6.59 % (fast,
100 C, 0.665 V) and 8.18 % at 0.25 V (fast, R x1.2, where the down sink's headroom sets it).

Not mended: the pump is not a block of this change, and more headroom for its up source (a
wider device, or a lower current density at the top of the window) moves its figures at the
corners. It is listed under the pending row `crossings`.
