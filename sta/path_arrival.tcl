# Arrival at every stage output of one path case

# Time only the when arcs that the tied side inputs select. The shipped OAI21xp5 has
# only default arcs from A1 and A2, so the shipped libraries are timed with default arcs on.
set sta_cond_default_arcs_enabled $::env(COND_DEFAULT_ARCS)

foreach library $::env(LIBERTY) {
    read_liberty $library
}
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# Apply the input transition, the wire loads and the fanout output loads
source $::env(CONSTRAINTS)

# Report each stage output
foreach pin $stage_pins {
    puts "stage_pin $pin"
    report_arrival -digits 5 $pin
    report_slews -digits 5 $pin
}
puts "zupathcheck: done"
