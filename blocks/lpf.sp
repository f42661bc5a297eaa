* lpf: second-order passive loop filter from vctrl to vss (ideal R and C with the corner's spread).
*
* Sized by the phase-domain model (model/size.py) over N = 12..18, each N's band, vctrl at
* vlo, vpre and vhi, the four (rfac, cfac) pairs (the pump's current moving as 1/rfac with R1)
* and the three corners' measured Icp (72-103 uA), Kvco (1.0-1.9 GHz/V) and control
* capacitance: worst phase margin 58.1 deg, bandwidth 7.1-11.7 MHz (model estimate from the
* model bench's block runs), with C2 held for the spur and R1 C1 held at 85 ns: with a lower
* zero (17.6 pF) the slow tail left the loop bench at ss_hot 25 ps from lock at its phase step.
* C2 leaves out what else loads vctrl (about 9 fF, AC at the corner): the ring's control input
* (6 fF, loop bench) and the pump's output (2.5 fF); the model and the benches add them.
.subckt lpf vctrl vss
R1 vctrl nz {7.8k*rfac}     $ sets the loop gain at crossover: bandwidth 7.1-11.7 MHz over the cases
C1 nz vss {10.9p*cfac}      $ zero at 1/(2 pi R1 C1) = 1.9 MHz: margin against the tail's settling (R8)
C2 vctrl vss {0.39p*cfac}   $ pole at 1/(2 pi R1 C2) = 52 MHz, about 5 BW: ripple on vctrl vs margin (R8, R13)
Cw_nz nz vss {cwire*cfac}   $ wire load of the inner net
.ends lpf
