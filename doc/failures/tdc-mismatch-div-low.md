# Fast TDC mismatch sweep reading the last codes early

The first cut of the fast mismatch sweep kept DIV low for only 3 LSB before each rise. Its
nominal run (no threshold offsets, 0.4 LSB steps, schematic) at tt_0p70v_25c put the 14/15 and
15/16 transitions 4.4 and 4.9 ps earlier than the nominal characterisation, while every lower
transition agreed within the two sweeps' steps. With the rising wave only 3 LSB behind the
falling one, the stages near the end of the chain had not settled back when it reached them.
DIV is now low for 6 LSB before every rise. The same run then agrees within 1.9 ps at every
transition, and a 10 LSB low time gives the same transitions. The fast sweep's nominal run is
repeated at every corner, and the bench fails when it moves a transition further than the two
steps allow.

The 6 LSB low time was still too short at ff_0p735v_125c, where the LSB is 6.7 ps. In the
signoff run there the fast sweep's nominal run put the 15/16 transition 3.98 ps and the 12/13
transition 2.57 ps late against the nominal characterisation, beyond the 3.0 ps that the two
steps allow, so the blocks bench stopped at both ff corners' first check. The same run with DIV
low for 10 LSB moved them to 1.32 and -0.09 ps (worst 1.99 ps), and the sweep costs about 14 %
more, because every reference period grows by 4 LSB. DIV is now low for 10 LSB.
