# Two NDIV writes in one transfer leave the old channel running

The logic bench's write_instants case with seed 8 (trial 22) wrote NDIV 218, 16 and 14 on
consecutive pclk edges in SEARCH, the last at 0.8415 us after reset release. NDIV then read
14 and the loop locked, but at N = 16 (s = 2), and it stayed there. The default seed never
wrote two accepted values that close together.

## Cause

The register block sends its whole set to REFB as one word and marks an accepted NDIV write
by toggling a bit in it, which the REFB side turns into the sequencer's `ndiv_written`. Two
accepted writes while a transfer is in flight toggle the bit twice, so the next word carries
the new N with the bit as it was. The sequencer saw no write, and the start-up already under
way went on at 16. In LOCKED the same pair would leave the loop on the old channel with NDIV
reading the new one.

## Fix

The REFB side keeps the last N it was sent, and a word whose N differs counts as a write too
(`regs`). Two writes that end on the value already running still pass nothing on, which is
what they ask for. The register test now writes 15 and 17 behind a transfer in flight and
expects one write passed on with N = 17. Before the fix it saw none. With the fix, seeds 1
and 8 of write_instants end every trial as asked.

The STATUS write that clears lol is passed on by a toggle in the same way, so two STATUS
writes in one transfer clear nothing. No case writes STATUS twice that quickly, and it is not
changed here.
