# Final timing at both corners

# Read the routed design with each corner's own Liberty and the extracted parasitics
define_corners slow fast
foreach lib_file $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib_file }
foreach lib_file $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib_file }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
foreach corner {slow fast} { read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef }

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Print the worst slack of each corner in ns
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    puts [format "timing %s setup %.4f" $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
    puts [format "timing %s hold %.4f" $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}
report_checks -path_delay min_max -scenes {slow fast} -format end
