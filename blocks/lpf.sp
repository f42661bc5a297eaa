* lpf: second-order passive loop filter from vctrl to vss (ideal R and C with the corner's spread).
*
* Sized for a unity-gain bandwidth near 10 MHz with Icp = 80 uA, N = 16 and a ring gain of
* about 1.2 GHz/V (Kvco/f0 = 0.3/V at 4 GHz). Between the zero and the pole
*   |G(j wc)| = (Icp / 2 pi) R1 (2 pi Kvco / wc) / N = 1  ->  R1 = 2 pi N fc / (Icp Kvco) = 10.5 k.
* C2 counts what else loads vctrl (about 9 fF, AC at the corner): the ring's control input
* (6 fF, loop bench) and the pump's output (2.5 fF: switch drains, replica input, preset gate).
.subckt lpf vctrl vss
R1 vctrl nz {10.5k*rfac}    $ sets the loop gain at crossover (above)
C1 nz vss {9p*cfac}         $ zero at 1/(2 pi R1 C1) = 1.7 MHz, about BW/6 (design review R8)
C2 vctrl vss {0.21p*cfac}   $ with 9 fF on vctrl: pole at 1/(2 pi R1 C2) = 69 MHz, about 7 BW (R8, R13)
Cw_nz nz vss {cwire*cfac}   $ wire load of the inner net
.ends lpf
