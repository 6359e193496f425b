current_design khuphase_ctrl

set period 83.333
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every port but pd faces the analog core on the same die. The comparators are strobed at the falling
# edge and resolve within 35 ns of it, and each control output settles within 8 ns of the edge that
# launched it (delays against both edges), which leaves the DACs and switches the rest of the half cycle.
set analog_inputs [get_ports {cmp[*]}]
set analog_outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 $analog_outputs

set_input_delay -clock clk -clock_fall -max 35.0 $analog_inputs
set_input_delay -clock clk -clock_fall -min 1.0 $analog_inputs

set settle 8.0
foreach edge {{} -clock_fall} {
  set_output_delay -clock clk {*}$edge -max [expr {$period / 2 - $settle}] -add_delay $analog_outputs
  set_output_delay -clock clk {*}$edge -min 0.0 -add_delay $analog_outputs
}

# pd is asynchronous and released through pd_sync, so its paths get a bound and no hold check
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# strobe gates

proc driver_cell {net} {
  set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
  if {[llength $driver] != 1} { return "" }
  return [get_cells -of_objects $driver]
}

proc inverts {cell} {
  set output [get_lib_pins -of_objects [get_property $cell liberty_cell] -filter "direction == output"]
  return [string match "!*" [$output function]]
}

# inversions between the clk port and a pin, or -1 where the pin is no clock
proc clock_inversions {pin} {
  set count 0
  set net [get_nets -of_objects $pin]
  for {set level 0} {$level < 64} {incr level} {
    set cell [driver_cell $net]
    if {$cell eq ""} {
      return [expr {[get_full_name $net] eq "clk" ? $count : -1}]
    }
    set inputs [get_pins -of_objects $cell -filter "direction == input"]
    if {[llength $inputs] != 1} { return -1 }
    incr count [inverts $cell]
    set net [get_nets -of_objects $inputs]
  }
  error "no end to the clock path into [get_full_name $pin]"
}

# {clock_pin enable_pin closing_edge} for each gate behind the strobe ports
proc strobe_gates {} {
  set gates {}
  foreach port [get_ports {strobe[*]}] {
    set net [get_nets [get_full_name $port]]
    for {set level 0} {$level < 64} {incr level} {
      set cell [driver_cell $net]
      if {$cell eq ""} { error "[get_full_name $port] has no gate" }
      set inputs [get_pins -of_objects $cell -filter "direction == input"]
      if {[llength $inputs] != 1} break
      set net [get_nets -of_objects $inputs]
    }
    if {[llength $inputs] != 2} { error "[get_full_name $cell] is no two-input strobe gate" }
    set clock ""
    set enable ""
    foreach input $inputs {
      set inversions [clock_inversions $input]
      if {$inversions < 0} {
        set enable $input
      } else {
        set clock $input
        set closing [expr {$inversions % 2 ? "fall" : "rise"}]
      }
    }
    if {$clock eq "" || $enable eq ""} { error "[get_full_name $cell] has no clock and enable pair" }
    set key [get_full_name $cell]
    if {![dict exists $gates $key]} { dict set gates $key [list $clock $enable $closing] }
  }
  return [dict values $gates]
}

# Each strobe gate is open while clk is low, and its enable switches at the rising edge that closes it.
# OpenSTA infers no gating check where the gated clock reaches no register, and would time the hold of
# this gate against the edge a period early, so each gate gets two data checks instead. The multicycle
# paths move them from zero-cycle onto the enable's own window, setup before the opening edge and hold
# after the closing one.
set gate_margin 0.1
foreach gate [strobe_gates] {
  lassign $gate clock enable closing
  set opening [expr {$closing eq "rise" ? "fall" : "rise"}]
  set_data_check -${opening}_from $clock -to $enable -setup $gate_margin
  set_data_check -${closing}_from $clock -to $enable -hold $gate_margin
  set_multicycle_path -setup 1 -to $enable
  set_multicycle_path -hold -1 -to $enable
}
