# OAI21xp5 and AOI22xp5 in turn, each driving a single pin with no wire, from a 320 ps rise
name = "light_oai_aoi_slow"
input_slew_ps = 320.0
input_edge = "rise"

[[stage]]
cell = "OAI21xp5_ASAP7_75t_R"
input = "A1"
sides = {A2 = 0, B = 1}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
input = "B2"
sides = {A1 = 0, A2 = 1, B1 = 1}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "OAI21xp5_ASAP7_75t_R"
input = "A1"
sides = {A2 = 0, B = 1}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
input = "B2"
sides = {A1 = 0, A2 = 1, B1 = 1}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "OAI21xp5_ASAP7_75t_R"
input = "A1"
sides = {A2 = 0, B = 1}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
input = "B2"
sides = {A1 = 0, A2 = 1, B1 = 1}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]
