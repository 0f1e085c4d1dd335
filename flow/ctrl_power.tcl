# Power of the routed pll_ctrl over one VCD window (scripts/fundax/ctrlpower.py sets the paths)
foreach name {LIBERTY ODB SDC SPEF VCD SCOPE REPORTS} {
  if {![info exists ::env(CTRL_POWER_$name)]} {
    error "CTRL_POWER_$name is not set"
  }
}
set reports $::env(CTRL_POWER_REPORTS)

foreach liberty $::env(CTRL_POWER_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(CTRL_POWER_ODB)
read_sdc $::env(CTRL_POWER_SDC)
read_spef $::env(CTRL_POWER_SPEF)
read_vcd -scope $::env(CTRL_POWER_SCOPE) $::env(CTRL_POWER_VCD)

sta::redirect_file_begin [file join $reports annotation.rpt]
report_activity_annotation -report_unannotated
sta::redirect_file_end

report_power -digits 6 > [file join $reports power.rpt]

# OpenSTA keeps the SDC clock rate on the clock network whatever the VCD says, so the
# origin of the activity that report_power used is counted pin by pin.
foreach pin [concat [get_pins -hierarchical *] [get_ports *]] {
  set origin [lindex [get_property $pin activity] 2]
  if {[info exists origins($origin)]} {
    incr origins($origin)
  } else {
    set origins($origin) 1
  }
}
set stream [open [file join $reports origins.rpt] w]
foreach origin [lsort [array names origins]] {
  puts $stream "$origin $origins($origin)"
}
close $stream
