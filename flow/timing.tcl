# one Liberty corner, the routed layout and its extracted parasitics
set results $::env(TXPLL_RESULTS)

read_liberty $::env(TXPLL_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(TXPLL_SDC)

# loads from the SDC count only once the parasitics are read again
read_spef $results/6_final.spef

puts "== library"
foreach library [get_libs *] { puts [get_name $library] }

puts "== constraints"
write_sdc -no_timestamp $::env(TXPLL_WRITTEN_SDC)
set written [open $::env(TXPLL_WRITTEN_SDC)]
foreach line [split [read $written] "\n"] {
    if {[string match "set_timing_derate*" $line]} { puts $line }
}
close $written

puts "== setup"
report_worst_slack -max -digits 3

puts "== hold"
report_worst_slack -min -digits 3

puts "== gray_rise"
report_checks -from [get_cells fb_clock.gray_rise*] -path_delay max -format end -group_path_count 100

puts "== gray_fall"
report_checks -from [get_cells fb_clock.gray_fall*] -path_delay max -format end -group_path_count 100

puts "== check_setup"
check_setup -verbose
puts "end of check_setup"

puts "== design"
report_design_area
report_cell_usage

# power at typical alone, from the routed netlist's own activity in lock
if {[info exists ::env(TXPLL_VCD)]} {
    # Pins of the clock network take their activity from the clocks and not from the VCD, so the
    # feedback clocks are set to their rate in lock (5 GHz / 64) for the power report.
    create_clock -name clk_fb2 -period 12.8 [get_ports clk_fb2]
    create_clock -name clk_fb2b -period 12.8 -waveform {6.4 12.8} [get_ports clk_fb2b]
    set_propagated_clock [get_clocks {clk_fb2 clk_fb2b}]

    puts "== activity"
    read_vcd -scope activity_tb/dut $::env(TXPLL_VCD)
    set clocked 0
    set missing {}
    foreach pin [get_pins -hierarchical *] {
        if {[get_property $pin direction] ni {input output}} { continue }
        set origin [lindex [get_property $pin activity] 2]
        if {$origin eq "clock"} {
            incr clocked
        } elseif {$origin ne "vcd"} {
            lappend missing [get_full_name $pin]
        }
    }
    puts "clock pins $clocked"
    puts "unannotated [llength $missing]"
    foreach name [lrange $missing 0 9] { puts "unannotated pin $name" }

    puts "== power"
    report_power
}

puts "== paths"
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
