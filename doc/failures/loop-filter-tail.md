# loop filter: the model's sizing against the settling run's lock window

What failed: the filter that model/size.py gave for the pump's measured 85-98 uA (R1 7.07 k,
C1 17.6 pF, C2 0.39 pF; worst phase margin 56.8 deg, bandwidth 6.52-14.55 MHz, model) left the
loop bench at ss_hot unlocked: the phase error fell from -343 ps at 145 ns with a time constant
of about 157 ns and was still -23 ps at 561 ns, so it never held within 25 ps for 50 cycles
before the phase step at 661 ns (`signoff sim signoff/fcpll.toml loop --corner ss_hot`,
schematic, paced settling run). tt locked at 349 ns with it.

Cause: the zero at 1.3 MHz (R1 C1) sets the slow tail of the pull-in from the bench's 1 ns
start error; the model's rows (phase margin, bandwidth) do not see it.

Fix: C1 12 pF, the smallest that keeps the model's worst phase margin above 55 deg (55.4 deg at
ff_cold; 57.6 tt and ss_hot; bandwidth 6.60-14.49 MHz, model.size.judge on the three corners'
loop parameters): the zero at 1.9 MHz shortens the tail about 1.5 times. Not yet run in the loop
bench before the clean-clone CI.
