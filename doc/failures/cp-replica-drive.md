# cp: replica buffer could not carry the pump current (R15)

Cause: the 5T replica OTA had a 20 uA tail. A lone up or dn pulse leaves one 80 uA source on
the dump node, so dump collapsed (0.355 V to 11 mV at tt) and the pump's up and down gains
differed by 23 %.

Attempt 1: tail 3-stack x 72 fins (120 uA, 1.5 Icp), pair 48 fins, loads 24 fins.
Spur bench at tt, vctrl held, schematic: dump no longer collapses, but peaks 80-148 mV from
vctrl during 100 ps lone pulses (mean over the cycle within 14 mV); the up/down gain
difference at 100 ps is -1.8 % at 0.35 V and -5.3 % at 0.25 and 0.45 V. The OTA slews at the
pulse edges.

Attempt 2: the same OTA and a 1 pF capacitor on dump, which takes the edge of each lone pulse
(8 fC at 100 ps) while the OTA restores it within the cycle. Spur bench at tt on the filter
and the committed ring: dump minus vctrl peaks at 6-20 mV at +-20 ps and 37-56 mV at
+-100 ps. The 3-stack tail runs in triode at the window's low end. A DC sweep of the pump
alone (vctrl forced, schematic) gives 83 uA at 0.25 V and 52 uA at 0.20 V at tt (81 and 56 uA
at ss_hot), so the drive falls to Icp where the window starts.

Attempt 3 (in the product): the tail is one lvt device of 30 fins, the pair 128 slvt fins (a
lower Vgs lifts the tail's drain), the loads 2-stack x 48 slvt fins, 1 pF on dump kept. Same
DC sweep: tail 115 / 115 / 124 uA at 0.25 V and 144 / 140 / 148 uA at 0.35 V (tt / ss_hot /
ff_cold); dump minus vctrl +8.5 to +9.6 mV at 0.25 V, +2.2 to +4.7 mV at 0.35 V, -6.6 to
-0.1 mV at 0.45 V, -17 mV at 0.50 V, ss_hot (the output load's headroom).
