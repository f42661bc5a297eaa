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

## The start from en_ring (start-up bench)

The start-up bench takes the whole IP from en_reg through en_ring, as the controller does
(doc/failures/bias-startup.md has the runs' set-up). It checks each of the four stages over
the run's last 2 ns: the stage's differential must swing at least half of vreg. A latched
stage has none.

No run reached the latch. Every start from en_ring oscillated from its first edge, at every
corner and at both crossings:

| run (start-up bench, schematic) | first edge (ns) | period error, cycles 5-12 (%) | stages latched |
|---|---|---|---|
| tt, signoff sim on c6c06a2 | 0.66 | 0.83 | 0 |
| ss_hot, signoff sim on d0b09bf | 0.71 | 1.24 | 0 |
| ff_cold, signoff sim on d0b09bf | 0.60 | 0.55 | 0 |
| ss, 0 C, by hand on d0b09bf (16 ns window) | 1.04 | 0.80 | 0 |
| ff, 100 C, 0.665 V, by hand on d0b09bf | 0.43 | 1.30 | 0 |

Two things differ from what the benches assumed:

1. **The disabled ring does not sit in its clamp pattern.** At the end of the regulator's
   start (tt, 12.29 us, vreg 0.558 V, ring disabled, before the merge of the filtered head)
   the nodes were p0 0.239, n0 0.152, p1 0.272, n1 0.133, p2 0.127, n2 0.271, p3 0.270 and
   n3 0.127 V. The clamps would hold 0 and 0.558 V. With the filtered head (signoff sim,
   ss_hot, on c6c06a2) every node sat high at en_ring: 0.45-0.56 V at vreg 0.584 V. With head and foot off, vtop and vbot
   float, and the 2-fin rvt clamps only pull against the leakage of the 480 + 120 slvt fins
   of each node's main and cross pairs and the 1872-fin loads. Stage 0 even has the polarity
   opposite to the clamp pattern. The inversions around the loop are still odd, so the ring
   starts.
2. **While vreg rises (below about 0.42 V at tt), the disable does not hold.** The enable
   buffer's and the switches' rvt devices have too little drive at that vreg, so the fixed
   head conducts. vtop follows vreg and the nodes sit at 0.27-0.39 V, common-mode high, the
   region of the latch. The regulator bench's operating point lands in the same region. When
   vreg rises further, the head turns off and the nodes fall to the leakage state above.

So no start from en_ring reached the latch here. But the state that the ring starts from is
set by leakage, not by its clamps. The latch itself is unchanged, and an operating point
with the ring enabled still lands in it. The regulator bench (signoff sim, tt, on e8c46e0,
the old ring) landed in it at seed 17, with p0 = n0 = p2 = n2 = 0.322 V,
p1 = n1 = p3 = n3 = 0.089 V and vtop 0.345 V, and stopped.

## Change the ring needs (not made here)

These changes belong to the ring's netlist (blocks/ring.sp):

- **Hold the disabled state by design.** A clamp NMOS from vtop to vss and a clamp PMOS from
  vbot to vreg, gated like the foot (enr low: on), put the main pairs' sources at the
  opposite rails while the ring is disabled. Every stage is then off and cannot conduct,
  and the 2-fin node clamps set p0 = p2 = n1 = n3 = 0 and p1 = p3 = n0 = n2 = vreg against
  junction leakage only. Size each clamp for the heads' off leakage at ff_cold, 100 C, and
  check the ring's running frequency for the extra capacitance on vtop and vbot.
- **Make the enable hold at low vreg.** The enable buffer's first stage and the switches
  Nzh, Nzhf, Nzq, Nzd and Nzco are rvt. Below about 0.42 V of vreg they cannot hold the
  heads off. lvt or slvt devices there, or a head switch from VDD (the ldo's own en),
  keep the heads off while vreg rises.
- **Exclude the latch by common-mode feedback.** The latched state has each stage's two
  outputs equal. A common-mode sense on each stage (two small resistors or MOS devices
  from p_k and n_k to a node that drives a shared tail correction) would exclude it. So
  would cross pairs stronger than the main devices, which costs frequency. Neither was
  simulated here.

## With the heads steered (doc/failures/startup-regulator-step.md)

The heads now run whenever vreg is up, and en_ring steers their current from two dummy loads
into vtop through slvt switches. This changes the second point above but not the first:

- **The disable now holds while vreg rises.** The switches' gate driver is slvt and follows
  vreg from about 0.15 V, so the heads' current goes to the dummy loads through the whole of
  the regulator's start. In run A of the start-up bench (signoff sim on a6bf10d) vtop stayed at
  0.11-0.25 V at tt and 0.13-0.32 V at ss_hot while vreg rose, and the nodes stayed between
  vbot and vtop. The old fixed head's rvt off-switches let it conduct below about 0.42 V of vreg.
- **The disabled state is still set by leakage.** vtop and vbot float as before, now fed by
  the switches' off-leakage from the heads' drains (0.31-0.37 V) rather than by the heads'
  off-leakage from vreg. At en_ring the nodes sit lower than before, inside the rails:

| corner (run A, signoff sim on a6bf10d) | vreg | vtop | vbot | p0, n0 | p1, n1 | p2, n2 | p3, n3 |
|---|---|---|---|---|---|---|---|
| tt | 0.546 | 0.249 | 0.126 | 0.226, 0.143 | 0.262, 0.123 | 0.118, 0.259 | 0.258, 0.118 |
| ss_hot | 0.567 | 0.225 | 0.150 | 0.204, 0.204 | 0.238, 0.136 | 0.139, 0.234 | 0.234, 0.138 |

At ss_hot stage 0 sat with no differential, so the first zero crossing of p0 - n0 came 27 ps
after en_ring. Every start still oscillated with no stage latched. The latch itself is
unchanged, since it is a state of the stages. Clamps on vtop and vbot while disabled and a
common-mode feedback are changes to the stages and their foot, and neither was made here.
