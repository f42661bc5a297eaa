# bias: a PMOS current source cannot feed the ladder's top at 0.665 V

What failed: iref as a plain PMOS mirror output into the 59 kohm string: the top node
(0.59 V) moved 60 mV over VDD 0.665-0.735 V (2 dB of line rejection). Equalising the drain
of a replica to the iref node with an amplifier latched the mirror into triode.

Cause: the top sits 75 mV under VDD at 0.665 V, so the output device is in triode and its
current follows VDD. The drain-equalising loop has a positive path through the ladder
(more current -> higher iref node) whose gain gm x 59 kohm exceeds the replica's own
gm x ro in triode, so the loop latched.

Fix: regulate the node instead of the current. Amplifier 2 holds a divider of the iref node
at V(a), the core's diode voltage; Nor (48 fins, works in triode) supplies what the string
draws. Line: the top moves 0.5 mV (tt) to 2.8 mV (ss_hot) over 0.665-0.735 V.
