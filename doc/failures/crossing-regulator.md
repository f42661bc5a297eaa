# regulator: no operating point at two crossings, line rejection 33.7 dB at slow devices with R x0.8

What failed, regulator bench by `make crossings` on commit 41a034d (signoff sim, schematic):

| crossing | figures | outcome |
|---|---|---|
| slow devices at 0 C | ripple and line runs done; the seeds' nominal operating point not found | bench stopped (exit 3) |
| fast devices at 100 C and 0.665 V | 50 MHz rejection 32.56 dB at the worst seed, line 41.95 dB, vreg 0.5633 V | line met, stretch missed |
| fast devices with R and C x1.2 | trim code 7 (vref 0.539 V), the line run's operating point not found | bench stopped (exit 3) |
| slow devices with R and C x0.8 | 50 MHz rejection 29.33 dB, line 33.69 dB, vreg 0.5667 V, trim code 1 | line missed (limit 34 dB) |

Operating points. In every failing run ngspice reports a singular matrix at the inner nodes
(#di, #t) of the ring's MOS capacitors, then dynamic and true gmin stepping, source stepping
and the transient start all fail. It happens with the ring running, with the ring disabled, from
the regulator's own point as a .nodeset, and with the 1e10 shunt. At slow devices and 0 C the
ripple run, whose start is the same circuit with the ring running, converged, so the failure
is the simulator's start and not a state of the block. Fix on the bench (025c334): where no
nominal point converges, the seeds' runs start from their own points, each with its own
fall-backs, instead of the bench stopping. The start of the line run at fast devices and R x1.2
(at 0.665 V from t = 0) is not mended. Both are rerun on the merged tree with the re-designed
ring.

Line rejection. With R x0.8 and slow devices the bias core's current is about twice its
ss_hot value (15.6 against 7.9 uA at 0 C, V(nr)/Rb from the bias bench's nodes), the trim picks
code 1 and vreg sits 11 mV above vref (0.5667 V, 98 mV below the 0.665 V supply). Against
ss_hot (38.76 dB at 50 MHz and 46.54 dB line, clean-clone CI of f8ff97f) the 50 MHz rejection
falls by 9.4 dB and the line rejection by 12.9 dB. The cause was not isolated (the pass
device's drop and the error amplifier's bias both move at this crossing). It is listed under the pending row
`crossings`; the regulator is not a block of this change.
