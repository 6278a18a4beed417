# The routed layout (6_final: its written SDC and extracted SPEF) timed again:
# each corner's worst slacks, and the derate as the timer applies it (the worst
# register-to-register path with and without it: late at the slow corner,
# early at the fast one).
set results $::env(KORRO_RESULTS)
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(KORRO_SLOW_LIB)
read_liberty -corner fast $::env(KORRO_FAST_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Each corner's own worst slacks, beside the flow's worst over both.
proc worst_slack { delay scene } {
  set ends [find_timing_paths -path_delay $delay -scenes $scene -sort_by_slack -group_path_count 1]
  if { [llength $ends] == 0 } { error "timing: no $delay path at $scene" }
  return [[lindex $ends 0] slack]
}
foreach c {slow fast} {
  puts [format "corner %s: worst setup slack %.4f ns, hold %.4f ns" $c \
    [expr [worst_slack max $c] * 1e9] [expr [worst_slack min $c] * 1e9]]
}

# The worst path's endpoint is kept: to one endpoint, a uniform derate keeps
# the same worst path.
proc worst { delay corner to } {
  set ends [find_timing_paths -path_delay $delay -scenes $corner \
    -from [all_registers -clock_pins] -to $to -sort_by_slack -group_path_count 1]
  if { [llength $ends] == 0 } { error "timing: no register-to-register path ($delay, $corner)" }
  return [lindex $ends 0]
}

set pe [worst max slow [all_registers -data_pins]]
set late_pin [$pe pin]
set late_d [$pe data_arrival_time]
set pe [worst min fast [all_registers -data_pins]]
set early_pin [$pe pin]
set early_d [$pe data_arrival_time]
puts "derate: late path to [get_full_name $late_pin], early path to [get_full_name $early_pin]"
unset_timing_derate
set late_0 [[worst max slow $late_pin] data_arrival_time]
set early_0 [[worst min fast $early_pin] data_arrival_time]
puts [format "derate_late_ratio %.6f (arrival %.4f against %.4f ns, slow)" [expr $late_d / $late_0] [expr $late_d * 1e9] [expr $late_0 * 1e9]]
puts [format "derate_early_ratio %.6f (arrival %.4f against %.4f ns, fast)" [expr $early_d / $early_0] [expr $early_d * 1e9] [expr $early_0 * 1e9]]
