# Fast TDC mismatch sweep with a reference cycle per sample

A version of the fast mismatch sweep gave each reference cycle only the time its own sample
needed, so cycles with a small DIV delay were short. Its nominal run at tt_0p70v_25c read taps 9
to 15 as set at the smallest delays (code 6 where the nominal sweep reads 0), because the
previous cycle's falling wave had not yet reached the end of the chain. That wave needs the
time from REFB to the DIV fall plus the whole chain before the next sample, whatever the next
delay is. At ss_0p665v_125c the same version found a sense core still discharged 20 ps before
REFB rose, and a one-cycle run at tt never saw REFB fall, because the source behind ref_rs and
ref_cp was low for only 8 ps. The sweep now uses one reference period for every sample, long
enough for the longest one, and the reference is an ordinary pulse source.
