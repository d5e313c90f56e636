# one corner per session, the way sign-off times a layout
set results $::env(AGC_CTRL_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(AGC_CTRL_LIBERTY)
read_sdc $::env(AGC_CTRL_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

if {![check_setup -verbose]} { error "the constraints leave paths or ports untimed" }

# slack
foreach {name side} {setup max hold min} {
    set slack [sta::worst_slack_cmd $side]
    if {abs($slack) > 1} { error "no $name check was found" }
    puts [format "%s_slack_ns = %.4f" $name [expr {$slack * 1e9}]]
}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# layout figures, from the logic cells alone
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set die [$block getDieArea]
puts "cells = $cells"
puts [format "area_um2 = %.1f" $area]
puts [format "die_area_um2 = %.1f" [expr {[ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]]}]]
puts "antenna_violations = [check_antennas]"
