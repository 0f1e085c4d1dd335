# Model bench stopped after a start-up that ended in CALFAIL

With a DCO table slowed by 12 %, so that no band reaches 4.5 GHz, the model's lock and relock
cases stopped at the first start-up at N = 18 with "Attempting settings a value during the
ReadOnly phase", and the blocks bench then failed on too few lock times instead of printing
the lock and relock rows as missed.

## Cause

The harness wakes a case that waits on the loop (`until`, `state_in`, `cycles`) from inside
the driver, which runs in cocotb's read-only phase. A start-up that locked always went on to
read STATUS, and the bus read leaves that phase. A start-up that ended in CALFAIL read nothing,
so the next `reset` wrote the DUT's inputs in the read-only phase.

## Fix

The harness notes when a wait ends in the read-only phase, and `reset` first steps 1 ps when it
does. A start-up that does not end in LOCKED also reads STATUS and puts it in the check's
detail. With the typical plant of ss_0p665v_125c the lock and relock figures are unchanged
(2.418 and 1.209 us); with the slowed table the bench prints 4.32 and 6.12 us and lists every
CALFAIL.
