# ldo: vreg sat 15-50 mV above vref, and the pass device lost its headroom at ss_hot

What failed: with the ring running, vreg settled 4-16 mV above vref at tt and up to 37 mV at
ss_hot (loop bench: 0.589 V for vref 0.552 V), leaving 76 mV across the pass device where the
plan keeps 100 mV. Operating points of bias, ladder and ldo on a resistive load of the ring's
current (development deck, not a bench) gave +15 mV at tt, +41 mV at ss_hot and +12 mV at
ff_cold, growing as the load current falls (8 ohm of output resistance at ss_hot). At 74 mV the
pass device's gds/gm was 0.37 and the DC rejection at ss_hot 22 dB.

Cause: the mirror load (lvt, 5 uA/fin) put its diode node d1 0.38 V below VDD while the
mirrored output sits at the pass gate, one pass vsg (0.17-0.2 V) below VDD. At L = 20 nm the
two mirror devices then ran 0.2 V apart in vds and the 7/8 mirror gave 0.69 (ss_hot) to 0.78
(ff_cold). The OTA made up the missing current at g by an input offset of tens of mV; the
input pair also sat at unequal vds (N1 0.14 V, N2 0.35 V at ss_hot).

Fix: mirror load in slvt near the pass device's current density (Npd 384, Npo 328 fins), so d1
sits within 20 mV of g at every corner and both mirror devices and both input devices see the
same vds; ratio 0.85 leaves the replica diode and the feed-forward device their current at
zero offset. Development deck: offset -3.5 / +3.7 / -7.3 mV (tt / ss_hot / ff_cold), output
resistance 2.6 ohm at tt. Regulator bench (ring load, schematic): see the README's figures.

The fix is held back from blocks/ldo.sp (it stays on the branch h/reg). With vreg 17-35 mV
lower, the loop bench at tt chose band 8 (3.892 GHz at vpre), which the committed ring cannot
pull to 4.0 GHz, and at ss_hot the N = 18 in-lock run corrected the wrong way from band 2
(4.35 GHz at vpre), so lock_typical was lost (`signoff sim ... loop` at tt and ss_hot). It
returns with the ring re-cut, whose gain holds over the whole window.

Returned with the re-cut ring (blocks/ldo.sp as on that branch). Regulator bench (`signoff sim
signoff/fcpll.toml regulator --corner C`, schematic, ten seeds): vreg -1.4 mV from vref at tt
(worst seed -4.0), +6.6 mV at ss_hot (worst seed +9.5); the loop bench locks at every corner
with it (doc/failures/ring-recut.md). Closed.
