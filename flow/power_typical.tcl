# ----------------------------------------------------------------------------
# power_typical.tcl  power of the routed test logic at typical
# ----------------------------------------------------------------------------
# Run from the project's root after make flow. The flow itself reports power
# only at its slow and fast corners, so the final database is read again
# with the typical Liberty, the flow's parasitics and its default activity.

set results build/flow/results/ihp-sg13g2/caepa60_test/base
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty $liberty
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

report_power
