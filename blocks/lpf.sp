* lpf: second-order passive loop filter from vctrl to vss (ideal R and C with the corner's spread).
*
* Sized by the phase-domain model (model/size.py) over N = 12..18, each N's band, vctrl at
* vlo, vpre and vhi, the four (rfac, cfac) pairs and the three corners' measured Icp (63 uA),
* Kvco (1.1-1.8 GHz/V) and control capacitance: worst phase margin 57.6 deg, bandwidth
* 6.44-14.4 MHz, 4 % from the nearest limit (model estimate from the model bench's block runs).
* C2 leaves out what else loads vctrl (about 9 fF, AC at the corner): the ring's control input
* (6 fF, loop bench) and the pump's output (2.5 fF); the model and the benches add them.
.subckt lpf vctrl vss
R1 vctrl nz {9.65k*rfac}    $ sets the loop gain at crossover: bandwidth 6.4-14.4 MHz over the cases
C1 nz vss {15p*cfac}        $ zero at 1/(2 pi R1 C1) = 1.1 MHz, below BW/5 for the margin (R8)
C2 vctrl vss {0.28p*cfac}   $ pole at 1/(2 pi R1 C2) = 57 MHz, about 5 BW: ripple on vctrl vs margin (R8, R13)
Cw_nz nz vss {cwire*cfac}   $ wire load of the inner net
.ends lpf
