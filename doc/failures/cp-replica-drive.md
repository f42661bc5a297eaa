# cp: replica buffer could not carry the pump current (R15)

Cause: the 5T replica OTA had a 20 uA tail. A lone up or dn pulse leaves one 80 uA source on
the dump node, so dump collapsed (0.355 V to 11 mV at tt) and the pump's up and down gains
differed by 23 %.

Fix tried: tail 3-stack x 72 fins (120 uA, 1.5 Icp), pair 48 fins, loads 24 fins.
Spur bench at tt, vctrl held, schematic: dump no longer collapses, but peaks 80-148 mV from
vctrl during 100 ps lone pulses (mean over the cycle within 14 mV); the up/down gain
difference at 100 ps is -1.8 % at 0.35 V and -5.3 % at 0.25 and 0.45 V.

Still open: the OTA slews at the pulse edges. You can add a class-AB output or more tail to
hold dump within a few mV at +-100 ps.
