# Routed lugmix_ctrl timed at one corner, with a 5 % derate

foreach name {LUGMIX_ODB LUGMIX_SDC LUGMIX_SPEF LUGMIX_LIBERTY LUGMIX_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing: $name is not set"
        exit 1
    }
}

read_liberty $::env(LUGMIX_LIBERTY)
read_db $::env(LUGMIX_ODB)
read_sdc $::env(LUGMIX_SDC)
read_spef $::env(LUGMIX_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "lugmix corner $::env(LUGMIX_CORNER)"
puts "lugmix endpoints [llength [sta::endpoints]]"

puts "lugmix section setup"
report_worst_slack -max -digits 4
puts "lugmix section hold"
report_worst_slack -min -digits 4

puts "lugmix section paths"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
