* Loop filter
.subckt lpf vctrl vss
R1 vctrl nz {7.8k*rfac}     $ sets the loop gain at crossover: bandwidth 7.1-11.7 MHz over the cases
C1 nz vss {10.9p*cfac}      $ zero at 1/(2 pi R1 C1) = 1.9 MHz: margin against the tail's settling (R8)
C2 vctrl vss {0.39p*cfac}   $ pole at 1/(2 pi R1 C2) = 52 MHz, about 5 BW: ripple on vctrl vs margin (R8, R13)
Cw_nz nz vss {cwire*cfac}   $ wire load of the inner net
.ends lpf
