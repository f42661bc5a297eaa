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

Spur bench with attempt 3 (`FCPLL_CORNER=C tclsh benches/spur.tcl`, the pump on the filter
with C2 = 0.21 pF and the running ring and bank, schematic; lone pulses of +-20 and +-100 ps
at vctrl 0.25, 0.35 and 0.45 V; ranges over the points and pulses, spreads at the worst point):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| dump minus vctrl, peak over the cycle, +-20 ps, mV | 6.1-17.0 | 5.5-16.6 | 7.4-19.3 |
| the same at +-100 ps, mV | 33.4-46.9 | 26.7-42.9 | 40.4-54.3 |
| vctrl's own swing in a 100 ps pulse, mV | 34.1-37.8 | 27.2-32.4 | 41.4-47.3 |
| charge per net pulse width (the pump alone), uA | 74.7-80.7 | 71.6-79.4 | 75.2-82.9 |
| its spread over the four pulses, % | 7.8 | 8.3 | 7.6 |
| charge per phase error (detector and pump), uA | 77.3-92.3 | 74.3-97.2 | 77.1-97.3 |
| its spread, % | 17.6 | 23.6 | 23.3 |
| detector's net width over the error at 20 / 100 ps | 1.12-1.19 / 1.02-1.04 | 1.19-1.24 / 1.03-1.05 | 1.03-1.18 / 1.00-1.04 |

Dump no longer collapses and the pump's own gain per pulse width holds within 8.3 % over the
pulses; what spread is left there is the pump's up/down mismatch at the window's ends (the
pump bench's 4.9 % at 0.25 V, tt). The larger spread of the charge per phase error is the
detector's: with the edges apart, the later output's pulse is 2.5-4 ps shorter than at balance
(outputs at vdd/2, in short runs of pfd, cp and the filter with a 6 fF stand-in at tt and
ss_hot), so its net width
is 1.1-1.2 times a 20 ps error and 1.02-1.05 times a 100 ps one. That belongs to the detector,
not to this buffer.

What is not met: dump strays 33-54 mV from vctrl during a 100 ps lone pulse. Most of it is
vctrl's own step, 8 fC on C2 and the ring (0.22 pF) in 100 ps, which dump follows with the
buffer's time constant of about 0.3 ns (1 pF over the pair's gm). A faster buffer (pair 192
fins, 2 x 96 loads, about 300 uA of tail, 0.2 pF on dump; tt, 0.35 V, a 6 fF stand-in for the
ring) took the peak from 43 to 36 mV for twice the current, with the same charge per pulse,
so it was not kept. 
Attempt 4 (tried, not kept): a copy of the source and one of the sink, steered onto dump
exactly while their own source is on vctrl (parked on vss and vdd otherwise), so dump always
sees Iup - Idn and the buffer only follows vctrl, with 50 fF on dump. Spur bench, same runs
as above (tt and ff_cold: the loaded decks only, their seed runs stopped):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| dump minus vctrl at +-20 ps, mV | 3.3-13.4 | 3.7-13.8 | 5.5-16.1 |
| the same at +-100 ps, mV | 7.9-19.0 | 8.0-20.3 | 6.4-20.4 |
| charge per net pulse width, uA | 72.1-81.1 | 71.8-79.1 | 67.3-83.1 |
| its spread, % | 11.7 | 8.6 | 20.9 |
| static_phase_error_3sigma_ps | - | 5.49 (4.41 with attempt 3) | - |

Dump now follows vctrl within 8-20 mV at 100 ps, but the pump's gain per pulse got worse:
at ff_cold, 0.25 V the down pulses carry 67-70 uA per width against 83 uA up. The parked
copies' drains sit far from dump (the sink copy near vdd minus a threshold, the source copy
a threshold above vss), so each copy kicks dump by its drain capacitance times 0.2-0.3 V at
the very edge where the main switches change over, and part of that reaches vctrl. A short
run of pfd, cp and the filter on a 7 fF stand-in at ff_cold, 0.25 V shows the same: charge
per error of the 100 ps down pulse 76.9 uA without the copies, 71.9 uA with them. Since the
point of R15 is a pump gain that does not depend on the error's size and sign, attempt 3
stays in the product.

Next step: park each copy near vctrl (for example both copies into one node held at dump by
a small follower) so that their switch-over does not kick dump, then the 50 fF dump of
attempt 4; or a buffer of several GHz (a class-AB output stage inside the OTA's loop) that
follows a 0.35 V/ns step of vctrl.
