# Start-up run tripped on a singular matrix

Starting the bench from its operating point with en low printed "singular matrix" for the MOS load capacitors and the bench's gate load before gmin stepping recovered (schematic, tt). These devices have drain, source and bulk on one net, and ngspice's first Newton pass cannot resolve their internal nodes, and `ngspice.py` fails any run whose log shows that message. Every run now starts from uic, and a start-up run holds en low for 400 ps, by which time the stopped ring has settled to within 2 mV, before releasing it.
