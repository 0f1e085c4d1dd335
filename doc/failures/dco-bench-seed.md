# Mismatch seed from params.sp was ignored

A `.option seed=N` written after the corner header gave the same threshold offsets for every N, because ngspice keeps the first seed option it reads and the header already sets `seed=1`. A two-transistor check deck showed it, and the same deck with the seed option first gave a new draw for each seed and a separate draw for each instance. `benches/dco.sp` therefore includes `seed.sp` ahead of `corner.sp`, and `dco.py` writes that file before every run.
