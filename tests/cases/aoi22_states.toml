# AOI22xp5_R entered at A1 in each of its three side states, one stage each
name = "aoi22_states"
input_slew_ps = 20.0
input_edge = "rise"

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.72
fanout = []

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
input = "A1"
sides = {A2 = 1, B1 = 0, B2 = 0}
wire_ff = 1.44
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
input = "A1"
sides = {A2 = 1, B1 = 0, B2 = 1}
wire_ff = 2.88
fanout = []

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
input = "A1"
sides = {A2 = 1, B1 = 1, B2 = 0}
wire_ff = 0.72
fanout = [{cell = "AOI22xp5_ASAP7_75t_R", pin = "B2", sides = {A1 = 0, A2 = 0, B1 = 1}}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 1.44
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]
