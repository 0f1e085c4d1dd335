Fundax TDC testbench: DIV-to-REFB delay sweep through refbuf and tdc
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

* DIV runs a little faster than the reference, so each cycle samples it div_step earlier.
Vdiv divsrc vss pulse(0 {vdd} {div_start} {div_edge} {div_edge} {(ref_period-div_step)/2-div_edge} {ref_period-div_step})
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
.csparam supply={vdd}
.csparam period={ref_period}
.csparam cycles={cycles}
.options method=trap
.tran {tran_step} {ref_start+(cycles+0.5)*ref_period} 0 {tran_max}

.control
run

* per-cycle delay and sampled bits
let n = 1
while n <= cycles
  unlet tdiv tclk
  meas tran tdiv when v(div)=$&vhalf rise=$&n
  meas tran tclk when v(refb)=$&vhalf rise=$&n
  let delay = tclk - tdiv
  set cycle = "$&n"
  echo "delay_{$cycle} = $&delay"
  let tread = tclk + period/2 - 20p
  let k = 0
  while k < 16
    unlet level
    meas tran level find v(q$&k) at=$&tread
    set bit = "$&k"
    echo "q{$bit}_{$cycle} = $&level"
    let k = k + 1
  end
  let n = n + 1
end

* supply power after the first cycle
unlet first last itdc iref
meas tran first when v(refb)=$&vhalf rise=1
meas tran last when v(refb)=$&vhalf rise=$&cycles
meas tran itdc avg i(vddtdc) from=$&first to=$&last
meas tran iref avg i(vddref) from=$&first to=$&last
let tdc_power_mw = -1e3*supply*itdc
let refbuf_power_mw = -1e3*supply*iref
echo "tdc_power_mw = $&tdc_power_mw"
echo "refbuf_power_mw = $&refbuf_power_mw"

* REFB edge at the flop clocks
unlet rise10 rise90
let low = 0.1*supply
let high = 0.9*supply
meas tran rise10 when v(refb)=$&low rise=1
meas tran rise90 when v(refb)=$&high rise=1
let refb_rise_ps = 1e12*(rise90 - rise10)
echo "refb_rise_ps = $&refb_rise_ps"
.endc
.end
