# Gain trim moved by up to 7 % with the PCLK phase

The first trim alternated ±4 fine codes every 4 cycles and counted each applied code 7/8 in
its own cycle and 1/8 in the one before, for a CKR delay of an eighth of a cycle. The real
delay is anywhere from the rtflop's delay to one PCLK period later, depending on where REFB
falls in the PCLK cycle, and in the logic testbench the trimmed gain came out 7 % high at
N = 14 and 7.5 % low at N = 18 against the plant's own 1/g. The error came from the cycles in
which the square wave turns, where the share of each code follows the delay. The trim now
skips those cycles and uses 8-cycle halves, which halves their number, with a depth of 3 codes
so that a loop gain 3.2 times the planning one still stays clear of the TDC's ends. The same
testbench now trims within 2 to 5 % at nominal gain and within 10 % at 0.4 and 3.2 times
the loop gain.
