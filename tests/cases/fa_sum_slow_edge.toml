# FAx1_R SN and CON through large wires from a 320 ps edge, so that the stages see long slews within max_transition
name = "fa_sum_slow_edge"
input_slew_ps = 320.0
input_edge = "fall"

[[stage]]
cell = "FAx1_ASAP7_75t_R"
input = "A"
sides = {B = 0, CI = 1}
output = "SN"
loads_ff = {CON = 0.0}
wire_ff = 14.45
fanout = []

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 11.52
fanout = []

[[stage]]
cell = "FAx1_ASAP7_75t_R"
input = "B"
sides = {A = 1, CI = 0}
output = "CON"
loads_ff = {SN = 0.0}
wire_ff = 11.42
fanout = []

[[stage]]
cell = "FAx1_ASAP7_75t_R"
input = "CI"
sides = {A = 1, B = 1}
output = "SN"
loads_ff = {CON = 0.0}
wire_ff = 5.76
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]
