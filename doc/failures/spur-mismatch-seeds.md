# spur: mismatch seeds not run; ring gain from a short run

The bench writes per-seed copies of pfd and cp with delvtrand (held_deck takes a seed list),
but the 30-seed loop is not wired in: the nominal held deck of three pfd + cp pairs over seven
cycles costs about 1.5 core-minutes at tt, so 30 seeds at three cycles would be about 20
core-minutes against the 5 allowed. static_phase_error_3sigma_ps is not printed.

You can cut the cost by running the seeds for two cycles only (zero offset, the nominal slope)
and by putting several seeds in one deck.

The ring's gain here comes from 3 ns runs at vctrl -+25 mV (band from the loop bench's table):
2.98, 0.91 and 0.34 GHz/V at 0.25, 0.35 and 0.45 V at tt, against 1.17 GHz/V at vpre in the
tuning bench. The short run starts from the enable edge; its figures are not trusted until a
longer run confirms them.
