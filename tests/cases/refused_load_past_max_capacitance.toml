# INVx1_R driving its largest load index as wire plus the next stage's pin, just past its max_capacitance
name = "refused_load_past_max_capacitance"
refused = "stage 2 carries 46.08 fF of wire and one INVx1 pin, past INVx1's 46.08 fF max_capacitance"
input_slew_ps = 20.0
input_edge = "fall"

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
wire_ff = 46.08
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
