# loop: the bias and ladder swap slowed the lock

- What failed: with the pump, detector, bias and ladder on transistors (make behavioural, last
  step) the loop still locked, but only after 377 ns (261 ns with the pump and detector alone),
  and the locked phase error wandered 15.4 ps peak to peak over the last 50 cycles (0.9 ps before).
- Cause: the deck enabled the bias block with the pump, at the end of the preset. While the
  preset held vctrl, the ladder was unpowered, so vctrl was tied to a vpre of 0 V, not 0.35 V;
  after the release the pump's 80 uA was still climbing with the bias loops and the ladder's
  30 pF top node.
- Fix: bias and ladder are enabled from the start (en_reg), as the top level orders it (bias and
  regulator first, then ring, then loop). The run after the fix is in the README.
