read_db $::env(FLOW_RESULTS)/6_final.odb

# UNROUTED NETS
# a signal net with two or more pins and no routed wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL"} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    incr unrouted
    puts "unrouted net [$net getName]"
  }
}
puts "unrouted_nets = $unrouted"

# ANTENNA
set antenna [check_antennas -report_file $::env(FLOW_CHECKS)/antenna.rpt]
puts "antenna_nets = $antenna"

# LVS NETLIST
# powered, with every cell of the layout; Netgen ignores taps and fills
write_verilog -include_pwr_gnd $::env(FLOW_CHECKS)/gaybo_cal_fsm.v
