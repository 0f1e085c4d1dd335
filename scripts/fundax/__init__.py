"""Benches, measurements and the loop model of the Fundax PLL."""
