# Run by openroad in the run folder once the stock flow has finished. FLOW_RESULTS and
# FLOW_REPORTS name the flow's results and the folder for these reports.
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set rules [file join $::env(PDK_ROOT) sky130A libs.tech openlane]
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

# CORNERS
# Liberty and extraction rules of each corner, the slow one with the largest RC
set corners {
    slow    {sky130_fd_sc_hd__ss_n40C_1v60.lib rules.openrcx.sky130A.max.calibre}
    fast    {sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre}
    typical {sky130_fd_sc_hd__tt_025C_1v80.lib rules.openrcx.sky130A.nom.calibre}
}
define_corners {*}[dict keys $corners]
dict for {corner files} $corners {
    read_liberty -corner $corner [file join $kit [lindex $files 0]]
}

# DESIGN
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
set_propagated_clock [all_clocks]

# EXTRACTION
dict for {corner files} $corners {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file [file join $rules [lindex $files 1]]
    write_spef [file join $reports $corner.spef]
    read_spef -corner $corner [file join $reports $corner.spef]
}

# TIMING
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops \
    -generated_clocks > [file join $reports check_setup.rpt]
foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -group_path_count 1 -format full_clock_expanded \
        -digits 4 > [file join $reports setup_$corner.rpt]
    report_checks -path_delay min -scenes $corner -group_path_count 1 -format full_clock_expanded \
        -digits 4 > [file join $reports hold_$corner.rpt]
}

# POWER
# One comparator decision a cycle, at random, on comp. trim_mode and rst_n hold still
# through a conversion.
set_power_activity -input_ports comp -activity 0.5
set_power_activity -input_ports {trim_mode rst_n} -activity 0.0
report_power -scene typical -digits 6 > [file join $reports power_typical.rpt]
