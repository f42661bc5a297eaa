# cp: singular matrix from a MOS capacitor on the dump node

**What failed.** A 32-fin NMOS used as a capacitor on the dump node (drain, source and bulk
on vss) made ngspice report "singular matrix: check node ...ncd#di" at every operating point.

**Cause.** With drain and source on the same net the device's internal drain node has no
independent conductance path in the BSIM-CMG OSDI model at zero current.

**Fix.** The capacitor was removed: in lock the dump node carries no net current while both
switches are off or both are on; only the short one-sided part of a pulse moves it, and the
replica buffer restores it. (If a capacitor is wanted later, give the device distinct
drain and source nets.)
