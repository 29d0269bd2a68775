# Timed paths of a mapped design

# Check the caller's settings
foreach name {library netlist top input_slew output_load} {
    if {![info exists $name]} {
        error "paths.tcl: set $name (library, netlist, top, input_slew and output_load) before sourcing"
    }
}

# Read and link the design
read_liberty $library
read_verilog $netlist
link_design $top

# Time each state of a binate pin from its own conditional group only. The
# library also gives such a pin a default group holding its slowest state,
# which OpenSTA would otherwise time beside the conditional ones.
set sta_cond_default_arcs_enabled 0

# Drive every input and load every output alike
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]
puts "sharq settings $input_slew $output_load $sta_cond_default_arcs_enabled"

proc report_path {label args} {
    puts "sharq path $label"
    report_checks {*}$args -unconstrained -path_delay max -format full \
        -fields {slew cap input_pins} -digits 6
    puts "sharq end $label"
}

if {![info exists queries]} {
    # Report the longest path to each output bit, rising and falling at the end
    foreach port [all_outputs] {
        set name [get_full_name $port]
        foreach edge {rise fall} {
            report_path "$name $edge" -${edge}_to $port
        }
    }
} else {
    # Time each query, {label cases from_edge from through to_edge to}, with
    # its side inputs held by case analysis
    set held {}
    foreach query $queries {
        lassign $query label cases from_edge from through to_edge to
        foreach port $held {
            unset_case_analysis [get_ports $port]
        }
        set held {}
        foreach {port level} $cases {
            set_case_analysis $level [get_ports $port]
            lappend held $port
        }
        set options [list -${from_edge}_from [get_ports $from]]
        foreach pin $through {
            lappend options -through [get_pins $pin]
        }
        lappend options -${to_edge}_to [get_ports $to]
        report_path $label {*}$options
    }
}
