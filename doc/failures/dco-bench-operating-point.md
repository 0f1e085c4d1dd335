# Operating point tripped on singular-matrix warnings

Solving the DCO bench's operating point with en low printed "singular matrix" for the MOS load capacitors on the ring nodes, whose drain, source and bulk all sat on one supply, before gmin stepping recovered (schematic, `benches/dco.sp` at tt). `ngspice.py` fails any run whose log shows that message, and so would any deck that solves an operating point with the DCO in it. We turned each capacitor pair into a dummy inverter whose output carries only its wire load and resized it to 165 fins, and the same operating point now solves without the warning. The bench itself starts from uic, and its start-up run holds en low for 400 ps, by which time the stopped ring has settled to within 3 mV.
