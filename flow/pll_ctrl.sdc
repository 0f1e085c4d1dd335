# pll_ctrl constraints (ASAP7: ps and fF)
current_design pll_ctrl

# clocks
set refb_period 4000
set ckr_period 4000
set pclk_period 5000

create_clock -name refb -period $refb_period [get_ports refb]
create_clock -name ckr -period $ckr_period [get_ports ckr]
create_clock -name pclk -period $pclk_period [get_ports pclk]

# The flow reads this file again after the clock tree is built (flow/post_cts.tcl), and
# create_clock leaves the clocks ideal, so they are propagated again here.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# crossings
# Every path between two clocks is a request and acknowledge crossing, whose data is held
# while the request passes the synchroniser, or the first stage of a two-flop synchroniser.
# Each is bounded by one period of the receiving clock, without clock latency, and has no
# hold check. pclk and ckr share no path.
foreach {from to period} [list \
    pclk refb $refb_period \
    refb pclk $pclk_period \
    refb ckr $ckr_period \
    ckr refb $refb_period] {
  set_max_delay -ignore_clock_latency $period -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# Reset is asserted at once and released by each domain's own reset_sync.
set_false_path -from [get_ports rst_n]

# register bus
set bus_fraction 0.3
set_input_delay [expr {$bus_fraction * $pclk_period}] -clock pclk \
  [get_ports {address[*] write write_data[*]}]
set_output_delay [expr {$bus_fraction * $pclk_period}] -clock pclk [get_ports {read_data[*]}]

# analog interface
set analog_fraction 0.25
set_input_delay [expr {$analog_fraction * $ckr_period}] -clock ckr [get_ports {cnt[*] q[*]}]
set_output_delay [expr {$analog_fraction * $ckr_period}] -clock ckr \
  [get_ports {leg[*] cap[*] fine[*]}]
set_output_delay [expr {$analog_fraction * $refb_period}] -clock refb \
  [get_ports {en sync s[*]}]

# observation
set_output_delay [expr {$analog_fraction * $ckr_period}] -clock ckr \
  [get_ports {fine_code[*] error[*] locked geared}]
set_output_delay [expr {$analog_fraction * $refb_period}] -clock refb [get_ports {state[*]}]
