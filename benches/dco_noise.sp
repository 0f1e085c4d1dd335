* Fundax DCO device noise at bias points of the cycle, ring nodes held

.include "corner.sp"
.include "params.sp"

* Left on the default Sparse solver, because KLU breaks .noise. At -40 C the operating point
* fails with singular internal nodes of the OSDI devices, and a 1 Gohm shunt on every node
* lets it converge (its noise is seven decades under the devices').
.option rshunt=1e9

Ven ens 0 {vdd}
.include "dco_ring.sp"

* Each ring node is held by a source through a 0 V sense source, and a 1 ohm CCVS
* turns the short-circuit noise current into the node into the noise output.
Vhs1 hs1 0 0
Vis1 xdco.s1 hs1 0
Hs1 ns1 0 Vis1 1
Vhs2 hs2 0 0
Vis2 xdco.s2 hs2 0
Hs2 ns2 0 Vis2 1
Vhs3 hs3 0 0
Vis3 xdco.s3 hs3 0
Hs3 ns3 0 Vis3 1
Vhs4 hs4 0 0
Vis4 xdco.s4 hs4 0
Hs4 ns4 0 Vis4 1
Vhring hring 0 0
Viring ring hring 0
Hring nring 0 Viring 1

* .noise needs an input source, unused here
Vac ac 0 dc 0 ac 1
Rac ac 0 1k
.end
