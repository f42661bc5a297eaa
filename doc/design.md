# fcpll design notes

These notes explain how each block works and why it is sized as it is. The reason for each
device's size stands beside the device in its netlist (blocks/); the pins and registers are in
the datasheet. Figures come from the schematic unless a note says that the model gave them.

## Top level (blocks/fcpll.sp)

The top level instantiates the 12 leaf cells and holds no device of its own. Every net between
two cells carries its wire load {cwire*cfac}. Decks include it after the cells (signoff's
netlist, or blocks/CELL.sp when you run a bench by hand). It is not a listed cell, so signoff
does not judge it alone.

The enables come in the sequencer's order: en_reg starts the bias block and the regulator,
en_ring starts the ring on a settled vreg, and en_loop starts the detector, pump and window
comparators, so that the loop closes on a running ring.

## Charge pump (blocks/cp.sp)

The pump is a current-steering design on VDD with Icp = 80 uA up and down. The 10 uA bias
current enters a stacked NMOS diode (D0), which sets an x8 NMOS sink (Mn, the down current) and
a second x8 NMOS (Mn2). The 80 uA of Mn2 sets the PMOS diode Dp and its PMOS source Mp (the up
current). Because D0 is common to both currents, its mismatch moves the up and down currents
together. The up/down mismatch comes from Mn against Mn2 and Dp against Mp, each built of at
least 90 stacked fin units, which keeps the random share of the static phase error near 6 ps
at 3 sigma.

Each source is steered between vctrl and a dump node. A unity-gain replica buffer (a 5T OTA
whose tail stays above Icp over the window, with an slvt pair that follows down to 0.2 V)
holds the dump node at vctrl, so the sources' drains do not jump when the switches flip. At
ss_hot, 0.665 V and vctrl 0.50 V the PMOS source is a 2-stack of lvt fins with an slvt switch,
to keep headroom.

While preset is high, a 48 + 48 fin lvt transmission gate ties vctrl to vpre. It is lvt rather
than slvt to keep its off leakage well under 1e-3 of Icp. en low pulls both mirror gates off.

## Loop filter (blocks/lpf.sp)

The filter is second order and passive, from vctrl to vss, with ideal R and C that take the
corner's spread. It was sized with the phase-domain model (model/size.py) over N = 12 to 18,
each N's band, vctrl at vlo, vpre and vhi, the four (rfac, cfac) pairs (the pump's current
moves as 1/rfac with R1), and the three corners' measured Icp (72-103 uA), Kvco (1.0-1.9 GHz/V)
and control capacitance. The model then gave a worst phase margin of 58.1 deg and a bandwidth
of 7.1-11.7 MHz. C2 is held for the spur, and R1 C1 at 85 ns: with a lower zero (17.6 pF) the
slow tail left the loop bench at ss_hot 25 ps from lock after its phase step.

C2 leaves out the other loads on vctrl (about 9 fF from an AC run at the corner): the ring's
control input (6 fF) and the pump's output (2.5 fF). The model and the benches add them.

## Window comparators (blocks/vwin.sp)

Two continuous-time comparators tell the controller when vctrl leaves the window: vc_lo is 1
while vctrl is below vlo (about 0.25 V) and vc_hi is 1 while it is above vhi (about 0.45 V),
both 0 to VDD. Each comparator is a two-stage amplifier without compensation, followed by
inverters. The second stage's device runs at the same current density as the first stage's
diode load, so its trip point sits at the balanced input and there is no systematic offset.
vctrl, vlo and vhi see gates only, so there is no kickback onto the loop filter.

The low comparator has a PMOS slvt pair, which leaves room for its tail under VDD with the input
near 0.25 V; the high one has an NMOS slvt pair, for room above vss near 0.45 V. Every current
source is a 4-stack of one-fin rvt devices, a few uA each, gated by en or enb, so en low turns
them off and parks both outputs low.

## Phase-frequency detector (blocks/pfd.sp)

The detector is a NAND-based tri-state design on VDD. Two edge-triggered cells of the 7474
form (six NANDs each, D = 1) set up on ref's rising edge and dn on fb's. When both are set, one
AOI gate clears them with a reset pulse of about 30 ps, long enough for the pump's switches to
turn fully on, so the detector has no dead zone.

The ref and fb halves are the same devices in the same order, so their paths match. Each output
has a complement for the current-steering pump, taken from the same node through an equal
number of stages: an always-on transmission gate stands in for the missing inversion, and a
weak cross-coupled pair aligns the two. en low holds both cells in reset (up = dn = 0).

inwin is registered every cycle. It is high when the later edge came within about 60 ps of the
first. Every logic device is lvt, for speed at ss_hot and 0.665 V, and the window's delay is
four 3-stack stages.

## Divide-by-2 (blocks/div2.sp)

A TSPC divide-by-2 on vreg takes a ring node (p0, 0 to vreg) through a tap buffer whose first
inverter is 2 + 2 fins, the same light load on the ring node as an output buffer's input. The
flip-flop feeds its own inverted stage-3 node back to D, so x toggles on each rising edge of
the buffered clock, and q (with qb one gate later) drives divn's clock. Every device is rvt at
L = 20 nm: at ss_hot (vreg 0.55 V, 100 C) an rvt FO4 is about 14 ps, so the 91 ps half period
at 5.5 GHz holds about six gate delays.

## Divide-by-6 to 9 (blocks/divn.sp)

divn divides its clock by 6, 7, 8 or 9 for m = 0 to 3 (m1 the MSB). The counter runs on vreg,
and its output is restored to VDD by one cross-coupled level shifter and a VDD inverter.

The counter is a five-flop shift register Q0 to Q4 with one feedback gate:

    D0 = rstb . not(Q2.e2 + Q3.e3 + Q4.e4),  e2 = not m1, e3 = m1 + m0, e4 = m1 . m0

So D0 is nor(Q2) for 6, nor(Q2, Q3) for 7, nor(Q3) for 8 and nor(Q3, Q4) for 9. From the
all-zero state the sequence is a Johnson count of length 6, 7, 8 or 9, and Q0 is high for 3, 3,
4 or 4 of those cycles.

rstb low forces D0 = 0, so the running clock flushes zeros (all zero after five clock edges),
and it holds the output low at once through the level shifter, with or without a clock. After
rstb rises, out rises on the first rising clock edge that comes at least a setup time later,
then once every 6 to 9 clock cycles. The divider testbench (benches/divider.tcl) measured clock
to out at 49-74 ps over the corners, and rstb leads of 70-117 ps before that edge were enough in
every run. The least setup time was not searched.

The flip-flops are TSPC (rising edge) followed by an inverter, so Q = D and the dynamic node is
buffered. Every device is rvt at L = 20 nm. m1, m0 and rstb swing 0 to VDD and enter through
inverters on vreg: an NMOS takes a 0.7 V gate, and a PMOS on vreg with 0.7 V on its gate is
simply off.

## Reference ladder (blocks/ladder.sp)

The ladder is a resistor string that the bias block feeds with iref. The bias block holds the
string's top near 0.595 V (V(iref) = 1.52 V(a), independent of VDD), so about 10 uA flows in the
59 kohm string and every tap is a fixed fraction of the top, whatever rfac. vlo (0.25 V), vpre
(0.35 V) and vhi (0.45 V) follow the string and not the trim. Eight trim taps t0 to t7 run from
0.496 to 0.590 V in 13.5 mV steps, and code 4 (3'b100, the default) gives vref = 0.550 V.

30 pF on the top node (90 kHz with the string at tt) attenuates the VDD ripple that reaches
iref as a current by about 50 dB at 50 MHz. Below about 1 MHz the bias block's amplifier drives
the top, so its noise reaches the taps unfiltered, and the regulator filters vref instead. 2 pF
on each output holds it against the gate it drives and against the mux's charge when the trim
changes.

The trim mux is a 3-level tree with no decoder and no supply. In each 2:1 cell the bit = 0 input
passes through a PMOS (gate on the bit, on at 0 V with a Vsg of about 0.55 V) and the bit = 1
input through an slvt NMOS of 16 fins, because at VDD its Vgs is only 0.07-0.17 V. The
regulator filters vref through 100 kohm into 10 pF, so the mux's path stays near 10-27 kohm, and
its 4-fin PMOS devices slew that capacitor at the start (one fin took 2 us). The off devices
leak 20-100 times less than the on ones conduct, so the tap error stays under 1 mV.

## Output buffer (blocks/outbuf.sp)

Each ring phase has an output buffer with pre-drivers on vreg and one level-restoring stage on
VDD. It drives the clock driver's input, an inverter of 16 + 16 rvt fins on VDD, and its output
follows its input (non-inverting).

The signal path is in, Cc, g, I1 (self-biased by Rb from xb), xb, I2 (on vreg), x, then a
cross-coupled shifter on VDD: x pulls B low and xb pulls A low, each side's pull-up being the
cross-coupled PMOS in series with a PMOS gated by that side's input, and out = not B.

The first stage is AC-coupled and biased at its own trip point, so it slices the ring's
waveform at its mean wherever the ring's levels sit. The ring swings about 0.08-0.44 V, while a
DC-coupled inverter on vreg would trip near vreg/2 (46 % duty at tt). Rb closes a DC loop that
holds mean(g) = mean(xb), so the slicing level is set by I1 alone and follows vreg with it, and
the ring's levels and its share of vreg ripple do not reach it.
