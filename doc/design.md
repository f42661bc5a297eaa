# fcpll design notes

fcpll is built of twelve leaf cells under one top level, each a hand-written transistor
subcircuit in blocks/. You find the reason for each device's size beside the device in its
netlist, and the IP's pins and registers in the datasheet. Figures here come from the schematic
unless a note says that the model gave them.

## Top level (blocks/fcpll.sp)

The top level instantiates the 12 leaf cells and holds no device of its own. Every net between
two cells carries its wire load {cwire*cfac}. Decks include it after the cells (signoff's
netlist, or blocks/CELL.sp when you run a bench by hand). It is not a listed cell, so signoff
does not judge it alone.

The enables come in the sequencer's order: en_reg starts the bias block and the regulator,
en_ring starts the ring on a settled vreg, and en_loop starts the detector, pump and window
comparators, so that the loop closes on a running ring.

The top level's pins are the IP's, listed in the datasheet (section "Pins").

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

| port | direction | what it is |
|---|---|---|
| up, upb | in | the detector's up pulse and its complement, 0 to VDD |
| dn, dnb | in | the detector's down pulse and its complement |
| vctrl | out | the pump's output, on the loop filter |
| vpre | in | the preset level from the ladder (0.35 V) |
| preset | in | ties vctrl to vpre while high |
| ibias | in | 10 uA bias current from the bias block (ibias_cp) |
| en | in | enable, which pulls both mirror gates off when low |
| vdd, vss | supply |  |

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

| port | direction | what it is |
|---|---|---|
| vctrl | analog | the filter's node: R1 and C1 in series to vss, C2 across |
| vss | supply |  |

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

| port | direction | what it is |
|---|---|---|
| vctrl | in | the loop's control voltage (gates only) |
| vlo, vhi | in | the window's thresholds from the ladder (0.25 and 0.45 V) |
| vc_lo | out | 1 while vctrl is below vlo, 0 to VDD |
| vc_hi | out | 1 while vctrl is above vhi, 0 to VDD |
| en | in | enable, which turns the sources off and parks both outputs low when low |
| vdd, vss | supply |  |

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

| port | direction | what it is |
|---|---|---|
| ref | in | the reference |
| fb | in | the divided clock from divn |
| up, upb | out | up pulse (ref leads) and its complement, to the pump |
| dn, dnb | out | down pulse (fb leads) and its complement, to the pump |
| inwin | out | high when the later edge came within about 60 ps of the first, registered every cycle |
| en | in | enable, which holds both cells in reset (up = dn = 0) when low |
| vdd, vss | supply |  |

## Divide-by-2 (blocks/div2.sp)

A TSPC divide-by-2 on vreg takes a ring node (p0, 0 to vreg) through a tap buffer whose first
inverter is 2 + 2 fins, the same light load on the ring node as an output buffer's input. The
flip-flop feeds its own inverted stage-3 node back to D, so x toggles on each rising edge of
the buffered clock, and q (with qb one gate later) drives divn's clock. Every device is rvt at
L = 20 nm: at ss_hot (vreg 0.55 V, 100 C) an rvt FO4 is about 14 ps, so the 91 ps half period
at 5.5 GHz holds about six gate delays.

| port | direction | what it is |
|---|---|---|
| clk | in | the ring node p0, 0 to vreg |
| q, qb | out | the divided clock and its complement, 0 to vreg, q driving divn's clock |
| vreg, vss | supply |  |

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

| port | direction | what it is |
|---|---|---|
| clk | in | div2's q |
| m1, m0 | in | ratio 6 + m (m1 the MSB), 0 to VDD |
| rstb | in | reset, active low, 0 to VDD, which holds out low |
| out | out | the divided clock restored to VDD (fb) |
| vreg, vdd, vss | supply | the counter on vreg, the level restorer on VDD |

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
input through an slvt NMOS, because at VDD its Vgs is only 0.07-0.17 V. The regulator filters
vref through 100 kohm into 10 pF, so the mux's path must stay well below that. With slow
devices at 0 C a 16-fin NMOS at the level-2 cell (the default code 4 passes through it) was
about 94 kohm and left vref 1.18 % short of its final value when en_ring came, so that device
has 64 fins. The 4-fin PMOS devices slew the filter's capacitor at the start (one fin took
2 us). The off devices
leak 20-100 times less than the on ones conduct, so the tap error stays under 1 mV.

| port | direction | what it is |
|---|---|---|
| iref | in | the string's top, regulated and fed by the bias block |
| trim2..trim0 | in | trim code, 3'b100 by default, 0 to VDD |
| vref | out | the trimmed reference to the regulator (0.550 V at code 4) |
| vlo, vpre, vhi | out | the fixed taps at 0.25, 0.35 and 0.45 V |
| vss | supply |  |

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

| port | direction | what it is |
|---|---|---|
| in | in | a ring node, AC-coupled |
| out | out | the clock to the clock driver's input, 0 to VDD, following in |
| vreg | supply | the pre-drivers |
| vdd | supply | the level-restoring stage |
| vss | supply |  |

## Ring oscillator (blocks/ring.sp, subcircuit ring)

The ring has four pseudo-differential stages on vreg. Stage k drives p_k and n_k from p_(k-1)
and n_(k-1) through a main inverter pair, and a cross pair of a quarter of its size holds the
two sides complementary. The loop closes with a swap (p3 to the n-side of stage 0) for the odd
inversion, so each stage is 45 degrees and the outputs are ck0 = p0, ck90 = p2, ck180 = n0 and
ck270 = n2. The main pairs are P 580 and N 400 fins, so that the 20-80 % rise and fall on p0
are equal (23.8 and 23.4 ps at tt, model bench).

The stages share a top rail vtop fed by PMOS current sources from vreg: a fixed head mirrored
from a Vgs reference (98 times 35 uA at tt) and a control head from a degenerated vctrl
transconductor, linear over 0.20-0.50 V. The foot is the enable switch. The MOS loads sit on
vtop and vbot, so that vreg does not move them. While en is low the heads' current goes to
their dummy loads and the nodes are clamped to p0 = p2 = n1 = n3 = 0 and p1 = p3 = n0 = n2 =
vreg, with one differential edge pending at stage 0. Every bias node is pulled both ways or
damped, so the ring is on frequency within about 0.3 % from its second cycle after a start
from the benches' operating point (tt).

| port | direction | what it is |
|---|---|---|
| vctrl | in | the control voltage, 0.20 to 0.50 V over the window |
| vreg | supply | the regulated ring supply |
| en | in | enable, 0 to VDD, which steers the heads' current to their dummy loads and clamps the nodes when low |
| p0..p3, n0..n3 | out | the stages' outputs: ck0 = p0, ck90 = p2, ck180 = n0, ck270 = n2 |
| vss | supply |  |

## Ring current sources (blocks/ring.sp, subcircuit ringbias)

The fixed head's current comes from a Vgs reference (Nr1 across Rr, about 35 uA at tt) whose
current does not follow vreg (0.1 % for 10 mV). A replica and a push-pull head-bias node zh
set the heads' gates, and the control head follows vctrl through the transconductor Nvi.

The fixed head's gate is filtered (Rf 400 kohm, Cf 20 pF to vreg, 8 us), because the mirror
multiplies the reference's noise 98 times. Above about 20 kHz the reference's noise no longer
reaches vtop, and since Cf goes to vreg, vreg ripple does not move the head's Vsg. The filter
is bypassed while the ring is disabled and for about 40 ns after its enable rises.

The bias and both heads run whenever vreg is up. The ring's enable only steers the heads'
current, into vtop through the switches Nstf and Nstc, or into the dummy loads Ndmf and Ndmc,
which hold the heads' drains near vtop's running level. So the regulator's load does not step
when the ring starts, and the heads' gates are settled at en_ring (the start-up bench reads
vreg within 0.3-0.6 % of its final value at en_ring). While the ring is disabled the dummy
loads burn the heads' current, about 2.6-3.9 mA over the corners. That is an estimate from
the 2.4-3.6 mA measured before the heads grew by 6-10 %. The switches drop 2-3 mV in running,
which costs about 0.35 % of range_high at ss_hot, 0 C. Larger switches load vtop and slow the
ring's start. At a `uic` start with every node at 0 V, zh is driven about nine times harder
for about 30 ns after vreg is up, so the ring is on frequency within about 1.5 ns.

The heads' sizes set range_high, which is band 0 at vctrl 0.50 V and is slowest at ss_hot,
0 C. There the top band is limited by its current. The heads have 0.17 V of headroom, and the
switch Nstf is near its best size. The bank's off-state capacitance costs about 6 % of the
band's frequency, and the output buffers cost about 1.5 % (hand runs of the tuning bench's
band-0 deck at 0.3 fF, schematic). So both heads grew: the fixed head 1.06 times (2944 to
3120 fins) and the control head 1.10 times (916 to 1010). The control head grew more because
band 0's vctrl gain falls as the current rises. At the same growth for both heads, band_step got
worse (0.237 V against 0.233 V at ss_hot, 100 C). With these sizes the tuning bench reads
range_high 4.667 GHz at 0.15 fF and 4.640 GHz at 0.3 fF at ss_hot, 0 C (signoff sim on
422fd7e; doc/failures/ring-range-high-wireload.md).

| port | direction | what it is |
|---|---|---|
| vctrl | in | the control voltage, to the transconductor Nvi |
| vreg | supply |  |
| enr | in | the ring's enable on vreg levels, which steers the heads' current into vtop or the dummy loads |
| vtop | out | the stages' shared top rail |
| vss | supply |  |

## Band bank (blocks/bandbank.sp)

The bank is a 5-bit binary-weighted switched-capacitor bank, the same on all eight ring nodes.
Bit k adds 2^k unit capacitors to every node through an NMOS switch to vss, so a higher code
gives more capacitance and a lower frequency (32 bands, b4 the MSB). The bits come from 0 to
VDD logic and are buffered on vreg, so the switch gates swing 0 to vreg and VDD does not reach
the ring through the switches' resistance. While a bit is off, a weak PMOS holds the
capacitor's lower plate at vreg, so the plate never swings below vss and the off switch stays
off from the first cycle.

The top band step (code 0 to 1) is the largest relative step, and it is largest at ss_hot,
where the bank has cfac 1.2 and the ring's MOS capacitance is smallest: 6.4 % there, against a
band span of 8.6 %. At ff_cold one unit is only 3.4 %, and 31 units give 2.2:1, which sets the
lowest band there. The switches are slvt, with their fins scaled with the bit so that R_on C is
the same for every bit (about 0.15 of a cycle at 4.5 GHz).

| port | direction | what it is |
|---|---|---|
| p0..p3, n0..n3 | analog | the ring's eight nodes, each loaded alike |
| b4..b0 | in | band code, 0 to VDD, b4 the MSB (a higher code gives a lower frequency) |
| vreg | supply | the bit buffers and the off-state plate pull-ups |
| vss | supply |  |

## Bias (blocks/bias.sp)

The core is a beta multiplier (Nn1 diode, Nn2 eight times with Rb) whose two PMOS mirror legs
are held at the same drain voltage by amplifier 1, so the core current does not see VDD (at
L = 20 nm a plain mirror moves about 0.5 % for 10 mV through DIBL). gm of the 8x device is about
1/Rb, so the core current rises with temperature (about 40 % from 0 to 100 C) and goes as
rfac^-1.6 in moderate inversion.

ibias_ota is 10 uA from a PMOS mirror of the core into the regulator's NMOS diode. ibias_cp is
10 uA at tt, set by 0.587 V(iref) (about 0.35 V, flat over temperature) across Rcp and held by
amplifier 3, so the pump's current goes as 1/rfac with the filter's R1, and Icp R1 holds within
a few per cent over the corners.

At 0.665 V the ladder's top sits about 75 mV below VDD, so no current source from VDD is
saturated there. Instead amplifier 2 regulates the iref node itself. It holds the tap of a
divider from iref to nr (Rd1, Rd2) at V(a), the core's diode voltage, and Nor supplies whatever
current the ladder draws:

    V(iref) = V(a) + (V(a) - V(nr)) Rd1/Rd2 = 1.6 V(a) - 0.6 V(nr), about 0.596 V

V(a), a Vgs, falls with temperature while V(nr) rises (PTAT), so vref holds within 1 % over
0-100 C at each corner. The balance depends on the core's current density, so it breaks with
fast devices and R x1.2, where the diode goes into weak inversion (vref_drift 1.76 % there, in the
crossings table). MOS capacitors from VDD to the PMOS gates make the gates follow VDD above
the loops' bandwidth. en low parks the gates at VDD and a at vss, so every output is off.

| port | direction | what it is |
|---|---|---|
| iref | out | the ladder's top, held near 0.596 V, and the ladder's current |
| ibias_cp | out | the pump's bias current, 10 uA at tt |
| ibias_ota | out | the regulator's bias current, 10 uA |
| en | in | enable, which parks the gates when low, so every output is off |
| vdd, vss | supply |  |

## Regulator (blocks/ldo.sp)

One PMOS pass device from VDD to vreg is driven by a one-stage OTA whose output node (the pass
gate) is referenced to VDD. Its load is a diode-connected replica of the pass device, at the
same current density with 1/200 of the fins, so the gate follows VDD and VDD ripple hardly
reaches the pass device's Vgs. What still gets through is the pass device's output conductance
(gds/gm about 0.1 at tt and 0.3 at ss_hot). A feed-forward transconductor, its source on VDD
and its gate on the quiet tail node, injects gm vdd into the replica diode and lifts the gate
by a fixed fraction of the ripple, which cancels the pass device's gds term to first order.
Because the ratio is fixed, the null is not exact at every corner.

The mirror load is slvt near the pass device's density, so its diode sits one pass Vsg below
VDD like the gate. Both mirror devices and both input devices then see the same Vds at every
corner, which keeps the offset of vreg from vref within a few mV. Creg (1 nF) holds vreg at
50 MHz and is the loop's dominant pole. The 10 uA bias from the bias block is mirrored 64
times to the tail.

The bias block's divider and the trim mux's weak NMOS put 50-90 nV/sqrt(Hz) on vref up to about
1 MHz, near where the PLL passes the ring's supply noise. So vref is filtered ahead of the OTA
(130 kHz at tt, 90-220 kHz over the corners), and so is the tail's gate (1.1 MHz). vreg then
settles within 1 % about 6 us after en (9 us at ss_hot), and a trim step settles in about
1.2 us. en low parks the gate at VDD and stops the tail.

| port | direction | what it is |
|---|---|---|
| vref | in | the reference from the ladder |
| vreg | out | the regulated ring supply (about 0.55 V), held by Creg |
| ibias | in | 10 uA bias current from the bias block (ibias_ota) |
| en | in | enable, which parks the gate at VDD and stops the tail when low |
| vdd, vss | supply |  |

## Phase-domain model (model/)

The model takes the parameters that the model bench measures at the corner and gives the
loop's and the noise's figures. You get them from a model bench run with
`python3 -m model.bench DIR`, which reads DIR/params.json and DIR/isf.txt.
`python3 -m model.bench DIR --loop` gives the loop's figures alone, judged against the locked
limits, with exit 1 when one is missed.

The filter and the pump current were sized with `python3 -m model.size LOOP_PARAMS_JSON
[MORE_JSON ...] [--pm 55] [--bw 6e6,15e6] [--c2 C2_F] [--tau-max SECONDS]`, which takes the
model bench's loop_params.json, one a corner. Every case of model.loop.loop_cases (N, each N's
band at vlo, vpre and vhi, the four passive pairs) at every corner given is judged for R1, C1
and C2 on a grid, with Icp scaled from its measured value. The design kept is the one whose
worst margin to its limits is largest, in per cent of each limit, and the grid is centred on
the first file's figures. --c2 holds the filter's C2, which sets the ripple on vctrl and so the
reference spur. --tau-max bounds R1 C1, because the zero's time constant sets the slow tail of
the pull-in.

To plot the phase noise, you run `python3 -m model.noise plot PHASE_NOISE_CSV PNG RUN`. It draws
the estimate that the model makes from the model bench's phase_noise.csv (in its run folder),
each source's L(f) at the output and their total. RUN names the run that made the file (for example "signoff sim, model bench,
tt, on commit abc1234") and goes in the title with the file's own note.
