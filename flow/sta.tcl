# rkz_lo timing at one corner (OpenSTA)
# The routed netlist with its extraction and rkz_lo.sdc (5 % derate), one corner's
# Liberty loaded. env: RKZ_LIB RKZ_NETLIST RKZ_SPEF RKZ_SDC
read_liberty $::env(RKZ_LIB)
read_verilog $::env(RKZ_NETLIST)
link_design rkz_lo
read_sdc $::env(RKZ_SDC)
read_spef $::env(RKZ_SPEF)
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# the figures: worst slack, and each output's latest edges after CLK rises
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
set period [get_property [get_clocks clk] period]
foreach p [all_outputs] {
  puts [format "output %s %.4f %.4f" [get_full_name $p] \
    [expr {$period - [get_property $p slack_max_rise]}] \
    [expr {$period - [get_property $p slack_max_fall]}]]
}
