# ----------------------------------------------------------------------
# timing.tcl              Routed timing of ctrl at one corner
# ----------------------------------------------------------------------
# CTRL_LIBERTY, CTRL_ODB, CTRL_SDC and CTRL_SPEF are set by laboost/flow.py.
# Every report starts with a "figure-path NAME DELAY" line for the reader.

read_liberty $::env(CTRL_LIBERTY)
read_db      $::env(CTRL_ODB)
read_sdc     $::env(CTRL_SDC)
read_spef    $::env(CTRL_SPEF)

# ---------------------------------------------------------------- slack
puts "figure-slack"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# ---------------------------------------------------------------- edge paths
# Each edge is traced through the gate input that decides it: the first
# input to switch for a gate that turns off, the last for one that turns on.

proc edge_path {name delay args} {
    puts "figure-path $name $delay"
    report_checks -path_delay $delay -unconstrained -format full -digits 3 {*}$args
}

# phase edges
edge_path p2_fall_on_rise   max -rise_from [get_ports CLK] -through [get_pins u_phase_2/A]  -fall_to [get_ports P2]
edge_path p1_rise_on_rise   min -rise_from [get_ports CLK] -through [get_pins u_phase_1/B]  -rise_to [get_ports P1]
edge_path p1e_rise_on_rise  min -rise_from [get_ports CLK] -through [get_pins u_phase_1e/B] -rise_to [get_ports P1E]
edge_path p1e_fall_on_fall  max -fall_from [get_ports CLK] -through [get_pins u_phase_1e/A] -fall_to [get_ports P1E]
edge_path p1_fall_on_fall_late  max -fall_from [get_ports CLK] -through [get_pins u_phase_1/A] -fall_to [get_ports P1]
edge_path p1_fall_on_fall_early min -fall_from [get_ports CLK] -through [get_pins u_phase_1/A] -fall_to [get_ports P1]
edge_path p2_rise_on_fall   min -fall_from [get_ports CLK] -through [get_pins u_phase_2/B]  -rise_to [get_ports P2]

# select edges
# A select turns on through the delayed decode and off through the direct
# one, both at the gate that drives the select net.

proc gate_input {gate net} {
    set found {}
    foreach pin [get_pins -of_objects [get_nets $net] -filter "direction == input"] {
        if {[get_full_name [get_cells -of_objects $pin]] eq $gate} {
            lappend found $pin
        }
    }
    return $found
}

foreach {decode port} {plus SELP zero SELZ minus SELN} {
    set driver [get_pins -of_objects [get_nets select_$decode] -filter "direction == output"]
    set gate [get_full_name [get_cells -of_objects $driver]]
    set late [gate_input $gate ${decode}_late]
    set direct [gate_input $gate $decode]
    if {[llength $late] != 1 || [llength $direct] != 1} {
        puts "figure-error $gate takes [llength $late] ${decode}_late and [llength $direct] $decode inputs"
        continue
    }
    edge_path ${port}_rise min -from [get_ports {DEC_HI DEC_LO}] -through $late -rise_to [get_ports $port]
    edge_path ${port}_fall max -from [get_ports {DEC_HI DEC_LO}] -through $direct -fall_to [get_ports $port]
}
puts "figure-end"
