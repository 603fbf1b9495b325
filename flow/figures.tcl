# ----------------------------------------------------------------------------
# figures.tcl  bench figures of the routed test logic
# ----------------------------------------------------------------------------
# Sourced by the flow's final report step, which has loaded the finished
# design, read the extracted parasitics and propagated the clock. Any error
# stops the step, so the figures file is written only when every count and
# slack was read.

set figures_file $::env(REPORTS_DIR)/figures.txt
file delete $figures_file

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
# A missing clock or output delay would leave paths untimed and the slack
# meaningless.

if { ![check_setup -verbose -unconstrained_endpoints -no_output_delay \
         -multiple_clock -no_clock -loops -generated_clocks] } {
    error "check_setup found unconstrained or ill-formed timing"
}

# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------

set lines {}
foreach corner $::env(CORNERS) {
    set setup($corner) [sta::worst_slack -max -scene $corner]
    set hold($corner)  [sta::worst_slack -min -scene $corner]
    lappend lines [format "corner %-4s  setup slack %8.4f ns  hold slack %8.4f ns" \
                       $corner $setup($corner) $hold($corner)]
}
set setup_worst [sta::worst_slack -max]
set hold_worst  [sta::worst_slack -min]
foreach value [list $setup_worst $hold_worst] {
    if { ![string is double -strict $value] || abs($value) > 1e3 } {
        error "slack $value is not a timed figure"
    }
}

# ----------------------------------------------------------------------------
# Output delays
# ----------------------------------------------------------------------------
# Latest arrival at each output pin for a TCLK edge at time zero, as timed
# for setup, so it holds the outside buf_1 that drives TCLK, the clock tree,
# the flop, the output buffer and the late derate. FLAG gives its slower bit.

source [file join [file dirname [info script]] output_delay.tcl]

set delays {}
foreach corner $::env(CORNERS) {
    set tap_sel_arrival [output_delay tap_sel $corner]
    set flag_arrival    [output_delay {flag[0] flag[1]} $corner]
    lappend lines [format "corner %-4s  TCLK to TAP_SEL %6.4f ns  TCLK to FLAG %6.4f ns" \
                       $corner $tap_sel_arrival $flag_arrival]
    lappend delays [format "tap_sel_delay_%s_ns = %.4f" $corner $tap_sel_arrival]
    lappend delays [format "flag_delay_%s_ns = %.4f" $corner $flag_arrival]
}

# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------
# The detailed router writes its report at the end of every run, empty when
# it is clean, with one "violation type" line for each violation.

set drc_report $::env(REPORTS_DIR)/5_route_drc.rpt
if { ![file exists $drc_report] } {
    error "routing DRC report $drc_report is missing"
}
set stream [open $drc_report]
set routing_drc [regexp -all -line {^\s*violation type:} [read $stream]]
close $stream

check_antennas
set antenna [ant::antenna_violation_count]

report_check_types -max_slew -max_capacitance -max_fanout -violators
set slew     [sta::max_slew_violation_count]
set cap      [sta::max_capacitance_violation_count]
set fanout   [sta::max_fanout_violation_count]

lappend lines [format "routing DRC %d, antenna %d, max slew %d, max capacitance %d, max fanout %d" \
                   $routing_drc $antenna $slew $cap $fanout]

# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------

set block [ord::get_db_block]
set cells 0
set fillers 0
foreach inst [$block getInsts] {
    if { [[$inst getMaster] getType] eq "CORE_SPACER" } {
        incr fillers
    } else {
        incr cells
    }
}
set die [$block getDieArea]
lappend lines [format "%d cells and %d fillers on a die of %.2f x %.2f um" \
                   $cells $fillers \
                   [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]

# ----------------------------------------------------------------------------
# Figures file
# ----------------------------------------------------------------------------

lappend lines "violations = [expr {$routing_drc + $antenna + $slew + $cap + $fanout}]"
lappend lines [format "setup_slack_ns = %.4f" $setup_worst]
lappend lines [format "hold_slack_ns = %.4f" $hold_worst]
lappend lines {*}$delays

set stream [open $figures_file w]
puts $stream [join $lines "\n"]
close $stream
