Fundax TDC testbench: threshold-offset sweep, one DIV edge a reference cycle at a set delay
.include "corner.sp"
.include "params.sp"

Vddtdc vddtdc 0 {vdd}
Vddref vddref 0 {vdd}
Vss vss 0 0

* reference source and pin
Vref refsrc vss pulse(0 {vdd} {ref_start} {ref_edge} {ref_edge} {ref_period/2-ref_edge} {ref_period})
Rref refsrc refpin {ref_rs}
Cref refpin vss {ref_cp}
Xrefbuf vddref vss refpin refb refbuf

* rtflop d and the logic clock pins
Crefload refb vss {cspread*2f}

* DIV rises at each cycle's planned delay and falls soon after REFB
.include "div_edges.sp"
Rdiv divsrc div {rspread*div_rs}

Xtdc vddtdc vss div refb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc mis={mis}

* logic inputs
Cq0 q0 vss {cspread*1f}
Cq1 q1 vss {cspread*1f}
Cq2 q2 vss {cspread*1f}
Cq3 q3 vss {cspread*1f}
Cq4 q4 vss {cspread*1f}
Cq5 q5 vss {cspread*1f}
Cq6 q6 vss {cspread*1f}
Cq7 q7 vss {cspread*1f}
Cq8 q8 vss {cspread*1f}
Cq9 q9 vss {cspread*1f}
Cq10 q10 vss {cspread*1f}
Cq11 q11 vss {cspread*1f}
Cq12 q12 vss {cspread*1f}
Cq13 q13 vss {cspread*1f}
Cq14 q14 vss {cspread*1f}
Cq15 q15 vss {cspread*1f}

.csparam vhalf={vdd/2}
.csparam cycles={cycles}
.csparam read_early={read_early}
.options method=trap
.tran {tran_step} {ref_start+(cycles+0.5)*ref_period} 0 {tran_max}

.control
save div refb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
* The sense outputs are read by their names inside tdc (Xf0 to Xf15, outp and outn), so a
* change there stops this bench with a missing vector.
let k = 0
while k < 16
  set bit = "$&k"
  save xtdc.xf{$bit}.outp xtdc.xf{$bit}.outn
  let k = k + 1
end
run

* Per cycle: the delay, both sense outputs before REFB rises and before it falls, and q
* just before the next REFB edge, which also shows that the latch holds through precharge.
let n = 1
while n <= cycles
  let next = n + 1
  unlet tdiv tclk tfall tnext
  meas tran tdiv when v(div)=$&vhalf rise=$&n
  meas tran tclk when v(refb)=$&vhalf rise=$&n
  meas tran tfall when v(refb)=$&vhalf fall=$&n
  meas tran tnext when v(refb)=$&vhalf rise=$&next
  let delay = tclk - tdiv
  set cycle = "$&n"
  echo "delay_{$cycle} = $&delay"
  let tprecharge = tclk - read_early
  let tsense = tfall - read_early
  let tq = tnext - read_early
  let k = 0
  while k < 16
    set bit = "$&k"
    unlet level outp outn readyp readyn
    meas tran readyp find v(xtdc.xf{$bit}.outp) at=$&tprecharge
    meas tran readyn find v(xtdc.xf{$bit}.outn) at=$&tprecharge
    meas tran outp find v(xtdc.xf{$bit}.outp) at=$&tsense
    meas tran outn find v(xtdc.xf{$bit}.outn) at=$&tsense
    meas tran level find v(q{$bit}) at=$&tq
    echo "pp{$bit}_{$cycle} = $&readyp"
    echo "pn{$bit}_{$cycle} = $&readyn"
    echo "sp{$bit}_{$cycle} = $&outp"
    echo "sn{$bit}_{$cycle} = $&outn"
    echo "q{$bit}_{$cycle} = $&level"
    let k = k + 1
  end
  let n = n + 1
end
.endc
.end
