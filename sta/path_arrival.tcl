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

# Keep only the when arc of each stage's tied state. OpenSTA marks the arcs of the other
# states disabled by constant, yet still takes the output's slew from them. It names an
# arc by its condition in its own grouping, so conditions are compared as sets of literals.
# A pin with default arcs alone (the shipped OAI21xp5 A1 and A2) keeps them.
proc literals {condition} {
    return [lsort [split [string map {" " "" "(" "" ")" ""} $condition] "*"]]
}

proc condition {edge} {
    if {[regexp {combinational (.+)$} [get_property $edge full_name] -> found]} {
        return $found
    }
    return ""
}

foreach state $tied_states {
    lassign $state from to when
    set edges [get_timing_edges -from $from -to $to]
    set conditional 0
    foreach edge $edges {
        if {[condition $edge] ne ""} {
            incr conditional
        }
    }
    if {$conditional == 0} {
        continue
    }
    set kept 0
    foreach edge $edges {
        if {[condition $edge] ne "" && [literals [condition $edge]] eq [literals $when]} {
            incr kept
        } else {
            set_disable_timing $edge
        }
    }
    if {$kept != 1} {
        error "$from to $to has $kept arcs when $when, not one"
    }
}

# Report each stage output
foreach pin $stage_pins {
    puts "stage_pin $pin"
    report_arrival -digits 5 $pin
    report_slews -digits 5 $pin
}
# Report every pin past its max_transition or max_capacitance
puts "zupathcheck: checks"
report_check_types -max_slew -max_capacitance -violators
puts "zupathcheck: checks end"
puts "zupathcheck: done"
