# cp: up current collapsed near the top of the window at ss_hot

**What failed.** First sizes (PMOS source 2 x 48 lvt, up switches 8 slvt fins; NMOS sink
3 x 32 lvt, dn switches 6 slvt fins): at ss_hot (0.665 V) Iup fell to 62 uA at vctrl 0.45 V
and 53 uA at 0.50 V; Idn to 62 uA at vctrl 0.20 V.

**Cause.** The switches dropped about 0.1 V at 80 uA (8 fins near saturation at Vsg 0.55 V),
leaving the current sources in triode; the sources themselves ran in moderate inversion
(NMOS diode at 0.39 V), so they needed more drain voltage than the weak-inversion minimum.

**Fix.** Switches 24 (PMOS) and 16 (NMOS) slvt fins, about 25 mV drop; sources 2 x 64 (PMOS)
and 3 x 48 (NMOS) lvt fins, deeper in weak inversion, which also improves matching (R9).
ss_hot: Iup 74 uA at 0.45 V, 68 uA at 0.50 V; Idn 74 uA at 0.20 V.
