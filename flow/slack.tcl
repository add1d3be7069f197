# FINAL LAYOUT AT ONE CORNER
read_liberty $::env(HUTQAL_LIBERTY)
read_db $::env(HUTQAL_ODB)

set ::clock_tree_built 1
source $::env(HUTQAL_SDC)

# The SPEF goes in after the SDC, because a load set later is timed wrongly until the SPEF is read again.
read_spef $::env(HUTQAL_SPEF)
report_parasitic_annotation

puts "corner $::env(HUTQAL_CORNER)"
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $::env(HUTQAL_REPORT)
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $::env(HUTQAL_REPORT)

# APPLIED DERATE
# The worst register-to-register path of each kind is timed again without derates, and the ratio of its
# arrivals is the derate that the SDC applied. Such a path has no input delay or other part that escapes the derate.
proc register_arrival {min_max from to} {
    set ends [find_timing_paths -from $from -to $to -path_delay $min_max -group_path_count 1 -sort_by_slack]
    if {[llength $ends] == 0} {
        return {}
    }
    set end [lindex $ends 0]
    set points [get_property $end points]
    return [list [get_property $end startpoint] [get_property $end endpoint] \
                 [get_property [lindex $points end] arrival]]
}

set derated {}
foreach min_max {max min} {
    dict set derated $min_max [register_arrival $min_max [all_registers -clock_pins] [all_registers -data_pins]]
}
set_timing_derate -early 1.0
set_timing_derate -late 1.0
foreach {min_max side} {max late min early} {
    lassign [dict get $derated $min_max] from to arrival
    if {$arrival eq ""} {
        puts "derate $side no register path"
        continue
    }
    lassign [register_arrival $min_max $from $to] - - plain
    puts "derate $side [format %.6f $arrival] [format %.6f $plain] [get_full_name $from] [get_full_name $to]"
}

# ANTENNAS AND SIZE
check_antennas

set count 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[string match {*__fill_*} [$master getName]] || [string match {*__tapvpwrvgnd_*} [$master getName]]
        || [string match {*__decap_*} [$master getName]]} {
        continue
    }
    incr count
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set units [[ord::get_db_tech] getDbUnitsPerMicron]
puts "logic cells $count area [format %.1f [expr {$area / $units / $units}]]"
