* lpf: second-order passive loop filter from vctrl to vss (ideal R and C with the corner's spread).
*
* Sized by the phase-domain model (model/size.py) over N = 12..18, each N's band, vctrl at
* vlo, vpre and vhi, the four (rfac, cfac) pairs and the three corners' measured Icp (85-98 uA),
* Kvco (1.1-2.0 GHz/V) and control capacitance: worst phase margin 55.4 deg, bandwidth
* 6.60-14.49 MHz (model estimate from the model bench's block runs). C1 is the smallest that
* holds 55 deg: with 17.6 pF (57 deg) the zero's slow tail left the loop bench at ss_hot 25 ps
* from lock at its phase step.
* C2 leaves out what else loads vctrl (about 9 fF, AC at the corner): the ring's control input
* (6 fF, loop bench) and the pump's output (2.5 fF); the model and the benches add them.
.subckt lpf vctrl vss
R1 vctrl nz {7.07k*rfac}    $ sets the loop gain at crossover: bandwidth 6.5-14.6 MHz over the cases
C1 nz vss {12p*cfac}        $ zero at 1/(2 pi R1 C1) = 1.9 MHz: margin against the tail's settling (R8)
C2 vctrl vss {0.39p*cfac}   $ pole at 1/(2 pi R1 C2) = 56 MHz, about 5 BW: ripple on vctrl vs margin (R8, R13)
Cw_nz nz vss {cwire*cfac}   $ wire load of the inner net
.ends lpf
