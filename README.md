# fcpll: forwarded-clock PLL for a die-to-die link on ASAP7

fcpll is the transmit-side clock generator of a die-to-die link: a supply-regulated ring PLL that
multiplies a 250 MHz reference by N = 12, 14, 16 or 18 and delivers 3.0 to 4.5 GHz (4 GHz
nominal) in quadrature, ck0/ck90/ck180/ck270, to the clock driver's input, from 0.70 V +-5 % at
0 to 100 C. The receiver tracks the random jitter the lanes share but not reference spur,
supply-induced jitter or quadrature skew, so those three are what the design is judged on. The
ring runs on a quiet regulated supply (vreg, about 0.55 V) whose regulator cancels its pass
device's ripple through a feed-forward transconductor taken from a replica of the pass device;
the loop tunes the ring by light, degenerated starving and a 5-bit band bank sets the range.
It is a pre-layout design on the ASAP7 predictive FinFET models: every analog block is a
hand-written transistor netlist (blocks/), simulated in ngspice as schematic.

```
 ref 250 MHz  +-----+ up,upb +----------+ vctrl +--------------------------+ p0..p3,n0..n3
 ------------>| pfd |------->| cp       |--+--->| ring, on vreg: 4 pseudo-  |--+--> bandbank
       +----->|NAND |------->| +replica |  |    | diff stages, starved by   |  |  b[4:0] (buffered on vreg)
       |  fb  +-----+ dn,dnb +----------+ lpf   | vctrl                     |  |
       |        |inwin          ^ibias  R1C1||C2 +-------------^------------+  |
       |        v               |         | vctrl            | vreg          |
       |     (logic)       +----+--+  +---+---+ vlo,vhi +-----+-----+ vref +--------+
       |                   | bias  |->| vwin  |<--------| ldo: PMOS |<-----| ladder |<- trim[2:0]
       |                   +-------+  +-------+  vc_lo, | + OTA +   |      | (I x R)|   iref<-bias
       |                    iref, ibias           vc_hi | FF cancel |      +--------+   vpre->preset sw
  +--------+  +------+                                  +-----------+
  | divn   |<-| div2 |<- tap buffer <- p0   (tap, div2, divn on vreg; output restored to VDD)
  | 6..9   |  | TSPC |       outbuf x4 (pre-drivers on vreg, last stage on VDD) -> ck0..ck270
  +--------+  +------+       dummies on p1,p3,n1,n3: every ring node loaded alike
 enables en_reg (bias, ldo), en_ring, en_loop (pfd, cp, vwin): the controller's start-up order
```

## Results

RESULTS_TABLE

## Commands

- `make`: the main job. Runs the tuning and loop benches at tt (`CORNER=ss_hot` or `ff_cold`
  for another corner) and writes docs/plots/tuning.png and docs/plots/lock.png.
- `make test`: what CI runs (`.ci/run` installs the Python packages, then calls it): the unit
  tests of the measurement code on the synthetic waveforms of tests/cases/, then
  `signoff run signoff/fcpll.toml`, then it prints signoff/pending. It fails on SIGNOFF FAIL.

Longer or partial jobs: `make behavioural` (the loop closed on behavioural blocks, then with the
pump, detector, bias and ladder swapped in for their transistors one at a time), `make cases` (rewrites
tests/cases/). The block benches benches/pump.tcl and benches/divider.tcl characterise the
detector, pump, dividers and buffers (`FCPLL_CORNER=tt tclsh benches/pump.tcl`); they are not
in signoff.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`); it is not part of
this repository. `signoff run signoff/fcpll.toml` runs every bench at every corner and holds each
figure to the specification's locked limits (signoff/fcpll.limits.toml, an exact copy of the
lead's locked file). Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed is on signoff/pending, the list of what is not met or not
built yet, which CI prints.

## Wall times

WALL_TIMES

## Layout of the repository

- blocks/: the 12 leaf cells, one subcircuit a file, and the top level blocks/fcpll.sp
- benches/: Tcl that writes the ngspice decks (benches/lib/) and runs them; loop, tuning and
  regulator are signoff's benches
- measure/: Python that reads the waveforms (edges by interpolation, period, phase error, TIE,
  lock, oscillator frequency, fits, plots)
- signoff/: the configuration, the locked limits, the pending list
- tests/: unit tests of the measurement code, their synthetic cases (tests/cases/, with their
  generator) and the planted faults (tests/faults/)
- docs/: the review table (docs/review.md), design failure notes (docs/failures/), plots
