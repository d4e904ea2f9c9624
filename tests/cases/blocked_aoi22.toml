# A path through AOI22xp5_R, which the library does not hold yet (design-review finding 7)
name = "blocked_aoi22"
input_slew_ps = 20.0
input_edge = "fall"

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 1.44
fanout = []

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
input = "A1"
sides = {A2 = 1, B1 = 0, B2 = 0}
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
