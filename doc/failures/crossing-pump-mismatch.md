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

Cause, from the nodes: a development deck of the bias block and the pump alone at DC (slow
devices, R and C x0.8, each source switched into a held vctrl; by hand on 8f3df60's blocks,
schematic) puts the up source's drain sp at 0.503 V with vctrl at 0.45 V, so the 24-fin up
switch drops 53 mV at about 100 uA, and the source's top device Nmpb is left 110 mV (its
mirror diode's twin sees 273 mV). The up current falls 11 % from 0.25 to 0.45 V (107.2 to
95.9 uA) while the sink's rises 5 % (102.8 to 108.0 uA, its output conductance). The same deck
with the up switch at 48 / 64 / 96 fins gives -8.3 / -7.5 / -6.8 % at 0.45 V (DC, -11.9 % with
24); a wider source stack (96 fins with its diode) does as much as the 48-fin switch but lifts
the up current over the whole window, which fast devices with R x1.2 cannot take at 0.25 V
(DC +10.3 % there, +8.8 % with the design as it was).

Fix (the pump): the up switch Nsup and its dump twin Nsud at 64 fins (24 before). Runs after it
(signoff sim, pump bench, schematic, 99035a9):

| case | 0.25 V | 0.35 V | 0.45 V | worst of the ends | before |
|---|---|---|---|---|---|
| tt | +5.43 | +1.00 | -3.52 | 5.43 % | 4.35 % |
| ss_hot | +5.18 | +0.47 | -4.95 | 5.18 % | 6.79 % |
| ff_cold | +7.11 | +2.38 | -2.45 | 7.11 % | 5.80 % |
| slow devices, 0 C | +2.87 | -1.17 | -5.46 | 5.46 % | 6.45 % |
| fast devices, 100 C, 0.665 V | +6.16 | +0.84 | -5.01 | 6.16 % | 6.59 % |
| fast devices, R and C x1.2 | +9.21 | +4.03 | -1.27 | 9.21 % | 8.18 % |
| slow devices, R and C x0.8 | +3.79 | -2.49 | -9.42 | 9.42 % | 13.66 % |

The row is met everywhere, with 0.6-0.8 points left at the two passive crossings, where the
remaining spread is the up source's own headroom at the top and the sink's at the bottom. The
wider switch loads the detector's upb output with about 2.7 times the gate; the benches that
read the pump's timing in the loop: the spur bench at tt on it (signoff sim, 0200cc6, schematic)
reads ref_spur -80.5 dBc (worst at vctrl 0.45 V; -87.3 in the clean-clone CI of 3d0ffe8) and
static_phase_error_mismatch 3.22 ps at 3 sigma (worst at 0.25 V, mean -1.61 ps; 2.21 before),
both far inside their limits (-35 dBc, 15 ps), 11.2 core-minutes; the loop and model benches
and the spur bench at ss_hot and ff_cold were not rerun on it here.
