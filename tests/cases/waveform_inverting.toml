# Inverting stages from a slow edge through large and small loads, an effort calibration case, also run stage by stage
name = "waveform_inverting"
input_slew_ps = 320.0
input_edge = "rise"

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 22.36
fanout = []

[[stage]]
cell = "OAI21xp5_ASAP7_75t_R"
input = "B"
sides = {A1 = 1, A2 = 1}
wire_ff = 11.52
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.72
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]

[[stage]]
cell = "OAI21xp5_ASAP7_75t_R"
input = "A1"
sides = {A2 = 0, B = 1}
wire_ff = 12.27
fanout = []

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 2.88
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]
