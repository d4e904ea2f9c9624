# INVx1_R rising into 40 fF from a 320 ps fall, whose output edge runs past the next pin's max_transition
name = "refused_slew_past_max_transition"
refused = "stage 1's output edge is past the 320 ps max_transition of the pins it drives"
input_slew_ps = 320.0
input_edge = "fall"

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 40.0
fanout = []

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 1.0
fanout = []

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 1.0
fanout = []

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 1.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]
