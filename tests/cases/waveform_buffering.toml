# BUFx8 stages from light to heavy loads, also run stage by stage
name = "waveform_buffering"
input_slew_ps = 80.0
input_edge = "fall"

[[stage]]
cell = "BUFx8_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 5.76
fanout = []

[[stage]]
cell = "BUFx8_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 229.78
fanout = []

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 1.44
fanout = []

[[stage]]
cell = "BUFx8_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 46.08
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]

[[stage]]
cell = "BUFx8_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 5.76
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]
