Fundax loop at 4.0 GHz: refbuf, TDC, rtflop and logic, with the run's oscillator and divider
.include "corner.sp"
.include "params.sp"

.param tref={1/fref}

* supply
Vdd vdd 0 {vdd}

* Reference with real edges. The deck moves it twice while it runs, each time in the
* low phase of a cycle: to a shifted train that puts the second comparison after the
* ALIGN release at the lock point, and later to a stepped train. Until the control
* section sets them, the later trains and their switches sit beyond the run, so they
* add no time steps before they are used.
Vnominal ref_nominal 0 PULSE(0 {vdd} {ref_delay} {ref_edge} {ref_edge} {tref/2-ref_edge} {tref})
Vshifted ref_shifted 0 PULSE(0 {vdd} {2*t_stop} {ref_edge} {ref_edge} {tref/2-ref_edge} {tref})
Vstepped ref_stepped 0 PULSE(0 {vdd} {2*t_stop} {ref_edge} {ref_edge} {tref/2-ref_edge} {tref})
Vshift shift_on 0 PWL(0 0 {2*t_stop} 0 {2*t_stop+1p} 1)
Vstep step_on 0 PWL(0 0 {2*t_stop} 0 {2*t_stop+1p} 1)
Bsource ref_source 0 V = v(shift_on) < 0.5 ? v(ref_nominal) : (v(step_on) < 0.5 ? v(ref_shifted) : v(ref_stepped))
Rsource ref_source ref_pin {ref_rs}
Cpin ref_pin 0 {ref_cp}

* logic
xlogic vdd 0 refb ckr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ en sync s0 s1 s2 leg0 leg1 cap0 cap1 cap2 cap3 cap4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26
+ fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52
+ fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine_code phase_error locked gear seq_state pll_logic

* oscillator and divider, on transistors or behavioural by the run (corner.sp includes one)
xosc vdd 0 en leg0 leg1 cap0 cap1 cap2 cap3 cap4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26
+ fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52
+ fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ sync s0 s1 s2 clkout pclk div oscillator

* reference path, TDC and retiming
xrefbuf vdd 0 ref_pin refb refbuf
xtdc vdd 0 div refb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc
xrtflop vdd 0 refb pclk ckr rtflop

* band code as a number, which must hold its preset
Bband band_code 0 V = (v(cap0) + 2*v(cap1) + 4*v(cap2) + 8*v(cap3) + 16*v(cap4) + 32*v(leg0) + 64*v(leg1)) / {vdd}

.options method=trap
.tran 1p {t_stop} 0 {t_max} uic

.csparam vhalf={vdd/2} vsupply={vdd} tref={tref} ref_delay={ref_delay} ref_edge={ref_edge}
.csparam ref_width={tref/2-ref_edge} divide={divide} lock_interval={lock_interval}
.csparam start_error={start_error} step_size={step} hold={hold_cycles} after={step_cycles}
.csparam stop_at_lock={stop_at_lock} rest_cycles={rest_cycles} hold_cap={hold_cap}
.csparam t_last={t_stop}

.control
* A deck with XSPICE devices runs at trtol 1 unless told, and the DCO bench that gives the
* preset runs at the default 7. At a 5 ps step the ring differs by about 0.3 % between the two.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(refb) v(div) v(ckr) v(en) v(sync) v(clkout) v(band_code) v(phase_error) v(fine_code) v(locked) v(gear) v(seq_state) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* Up to the ring's start (en high), then to the ALIGN release, where the sequencer enters
* ACQUIRE (state 5). The file at each gives the run's CPU time there. After an abort
* ("timestep too small") a further resume would start the transient again from zero, so
* each stop is checked and an aborted run quits at once. A stop gets its time through $&,
* which writes six significant digits, so it can fall up to 5e-6 of its time before the
* time asked for (5 ps at 1 us), and the checks allow 1e-5 of it.
stop when v(en) > $&vhalf
run
delete all
let t_now = time[length(time)-1]
if vecmax(v(en)) < vhalf
  echo "loop: transient aborted at $&t_now s, before the ring's start"
  quit
end
shell touch started
stop when v(seq_state) > 4.5
resume
delete all
if vecmax(v(seq_state)) < 4.5
  echo "loop: transient aborted before the ALIGN release"
  quit
end
meas tran t_release when v(seq_state)=4.5 rise=1
shell touch released

* Read the second DIV edge after the release and the DCO period, before the switch to
* the shifted train. The first DIV period after the release is not a whole divider
* period: it ran 52 ps short at ss_0p665v_125c, where the first edge left late. So the
* placed comparisons start on the second REFB edge after the release, and each meets a
* DIV edge a whole number of divider periods after the second one, which the prescaler
* and counter hold exactly. The first comparison, on the nominal train, never reaches
* the filter, which first runs on the fourth CKR edge after the release.
let t_read = t_release + 1.4*tref
stop when time > $&t_read
resume
delete all
let t_now = time[length(time)-1]
if t_now < t_read*(1 - 1e-5)
  echo "loop: transient aborted at $&t_now s, before the read"
  quit
end
meas tran t_refb when v(refb)=$&vhalf rise=last
meas tran t_div when v(div)=$&vhalf rise=2 from=$&t_release
meas tran t_out_first when v(clkout)=$&vhalf rise=1 from=$&t_release
meas tran t_out_last when v(clkout)=$&vhalf rise=8 from=$&t_release
let t_divide = divide*(t_out_last - t_out_first)/7
let t_shift = t_div + lock_interval + start_error - (t_refb + tref)
let tries = 0
while t_shift <= -tref/4
  let t_shift = t_shift + t_divide
  let tries = tries + 1
  if tries > 3
    break
  end
end

* shifted train from the first placed comparison, stepped train hold cycles later
let read_cycle = floor((t_refb - ref_delay)/tref + 0.5)
let shift_time = ref_delay + (read_cycle + 0.75)*tref
let shift_delay = ref_delay + (read_cycle + 1)*tref + t_shift
let shift_edge = shift_time + 1e-12
alter @vshifted[pulse] = [ 0 $&vsupply $&shift_delay $&ref_edge $&ref_edge $&ref_width $&tref ]
alter @vshift[pwl] = [ 0 0 $&shift_time 0 $&shift_edge 1 ]

* With rest_cycles set, the step waits until that many comparisons in a row have read
* within +-1 LSB, up to hold_cap comparisons. CKR registers each error about 0.2 ns after
* its REFB edge, so it is read half a cycle after the edge.
let hold_count = hold
if rest_cycles > 0.5
  let hold_count = 0
  let at_rest = 0
  while at_rest < rest_cycles
    if hold_count >= hold_cap
      break
    end
    let t_check = shift_delay + (hold_count + 0.5)*tref
    delete all
    stop when time > $&t_check
    resume
    let t_now = time[length(time)-1]
    if t_now < t_check*(1 - 1e-5)
      echo "loop: transient aborted at $&t_now s, in the hold"
      quit
    end
    meas tran error_now find v(phase_error) at=$&t_check
    if abs(error_now) < 1.5
      let at_rest = at_rest + 1
    else
      let at_rest = 0
    end
    let hold_count = hold_count + 1
  end
end
let step_time = shift_delay + (hold_count - 0.25)*tref
let step_delay = shift_delay + hold_count*tref + step_size
let step_edge = step_time + 1e-12
alter @vstepped[pulse] = [ 0 $&vsupply $&step_delay $&ref_edge $&ref_edge $&ref_width $&tref ]
alter @vstep[pwl] = [ 0 0 $&step_time 0 $&step_edge 1 ]

* The settling run ends at lock. The transistor run reads the error once a cycle after
* the step and ends 8 comparisons after the error has come back by 1 LSB from its
* overshoot, the most negative reading (with the step's sign) once it has read 0 or
* below, and after at most the cycles in after.
let recorded = after
let back_cycle = -1
if stop_at_lock < 0.5
  let step_sign = 1
  if step_size < 0
    let step_sign = -1
  end
  let crossed = 0
  let extreme = 0
  let cycle = 0
  while cycle < after
    let t_check = shift_delay + (hold_count + cycle + 0.5)*tref
    delete all
    stop when time > $&t_check
    resume
    let t_now = time[length(time)-1]
    if t_now < t_check*(1 - 1e-5)
      echo "loop: transient aborted at $&t_now s, after the step"
      quit
    end
    meas tran error_now find v(phase_error) at=$&t_check
    let reading = step_sign*error_now
    if crossed > 0.5
      if reading > extreme + 0.5
        let back_cycle = cycle
        break
      end
      if reading < extreme
        let extreme = reading
      end
    else
      if reading < 0.5
        let crossed = 1
        let extreme = reading
      end
    end
    let cycle = cycle + 1
  end
  if back_cycle > -0.5
    if back_cycle + 8 < after
      let recorded = back_cycle + 8
    end
  end
end

let t_end = shift_delay + (hold_count + recorded + 0.6)*tref
delete all
stop when time > $&t_end
if stop_at_lock > 0.5
  stop when v(locked) > 0.5
end
resume
let t_now = time[length(time)-1]
let t_limit = t_end
if t_last < t_end
  let t_limit = t_last
end
let ended = t_now ge t_limit*(1 - 1e-5)
if stop_at_lock > 0.5
  if vecmax(v(locked)) > 0.5
    let ended = 1
  end
end
if ended < 0.5
  echo "loop: transient aborted at $&t_now s, before the end of the record"
  quit
end
if stop_at_lock < 0.5
  if back_cycle > -0.5
    echo "loop: $&recorded cycles recorded after the step, the error back by 1 LSB at cycle $&back_cycle"
  else
    echo "loop: $&recorded cycles recorded after the step, the error not back by 1 LSB"
  end
end

wrdata loop.dat v(refb) v(div) v(ckr) v(sync) v(clkout) v(band_code) v(phase_error) v(fine_code) v(locked) v(gear) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let loop_shift = t_shift
let loop_step_time = step_time
let loop_hold = hold_count
let loop_locked = vecmax(v(locked)) gt 0.4
let loop_after = recorded
let loop_back = back_cycle
let loop_done = 1
print loop_shift loop_step_time loop_hold loop_after loop_back loop_locked loop_done
.endc
.end
