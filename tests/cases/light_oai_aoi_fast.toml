# OAI21xp5 and AOI22xp5 in turn, each driving a single pin with no wire, from a 5 ps fall
name = "light_oai_aoi_fast"
input_slew_ps = 5.0
input_edge = "fall"

[[stage]]
cell = "OAI21xp5_ASAP7_75t_R"
input = "B"
sides = {A1 = 1, A2 = 0}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
input = "A1"
sides = {A2 = 1, B1 = 0, B2 = 0}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "OAI21xp5_ASAP7_75t_R"
input = "B"
sides = {A1 = 1, A2 = 0}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
input = "A1"
sides = {A2 = 1, B1 = 0, B2 = 0}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "OAI21xp5_ASAP7_75t_R"
input = "B"
sides = {A1 = 1, A2 = 0}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
input = "A1"
sides = {A2 = 1, B1 = 0, B2 = 0}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]
