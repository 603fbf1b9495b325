# ----------------------------------------------------------------------------
# output_delay.tcl  latest TCLK-to-pin arrival at output ports
# ----------------------------------------------------------------------------

# Latest arrival over the given ports at one corner, as timed for setup. A
# port without a timed path stops the caller.
proc output_delay { ports corner } {
    set delay {}
    foreach port $ports {
        set ends [find_timing_paths -to [get_ports $port] -path_delay max \
                      -scenes $corner -group_path_count 1]
        if { [llength $ends] != 1 } {
            error "no timed path to $port at the $corner corner"
        }
        set arrival [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
        if { ![string is double -strict $arrival] || $arrival <= 0 } {
            error "arrival $arrival at $port is not a timed figure"
        }
        if { $delay eq {} || $arrival > $delay } {
            set delay $arrival
        }
    }
    return $delay
}
