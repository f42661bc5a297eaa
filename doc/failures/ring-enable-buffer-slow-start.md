# ring: a 2-fin enable buffer made the ring start over a nanosecond

**What failed.** With en driven by a 2-fin inverter pair on vreg, the ring's frequency crept
from 4.2 to 8.9 GHz over about ten cycles after en rose, and the tuning bench's frequencies
drifted 6-10 % between the halves of its measuring window.

**Cause.** The enable nets drive the gates of the head (2 x 768 fins) and feet (about 1500
fins), about 80 fF: a 2-fin inverter needs about a nanosecond to turn them fully on, so the
starving devices came on slowly.

**Fix.** A tapered buffer (2 -> 8 -> 32 fins) on vreg; the ring is on frequency within its
first cycle after en rises (drift under 0.3 % from then on).
