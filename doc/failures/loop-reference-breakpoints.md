# Transistor run lost its calibration between runs

The transistor run's second calibration run found the first full DIV period ending
115 ps earlier than the first run had, so the reference shift that should have put REFB
at the lock point left the TDC saturated. The shifted reference was a pulse train that ran
from time zero, and its breakpoints changed the time steps, and with them the ring's
integrated phase, long before the reference switched over to it. The shifted and stepped
trains now start at their first edge in use, so every run takes the same steps up to the
ALIGN release.
