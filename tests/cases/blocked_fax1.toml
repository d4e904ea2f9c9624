# A path through FAx1_R, which the library does not hold yet (design-review finding 7)
name = "blocked_fax1"
input_slew_ps = 20.0
input_edge = "fall"

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 1.44
fanout = []

[[stage]]
cell = "FAx1_ASAP7_75t_R"
input = "A"
sides = {B = 1, CI = 0}
output = "CON"
loads_ff = {SN = 1.44}
wire_ff = 1.44
fanout = []

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 1.44
fanout = []

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 1.44
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]
