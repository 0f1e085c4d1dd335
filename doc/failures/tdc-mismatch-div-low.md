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
