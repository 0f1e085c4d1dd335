# d_cosim wrapper with one wide vector each way

The logic's wrapper first had one input vector and one output vector, so that the port
order that `ngspice vlnggen` hands to d_cosim could not be shuffled. The shim that vlnggen
builds handles no port wider than 32 bits, so the 80-bit output could not be used.
The wrapper now uses three input and four output vectors of 17 to 31 bits, and
`benches/cosim/build.py` reads Verilator's header after the build and stops if the ports
are not in the order that the deck lists them.
