# FAx1_R CON entered at CI and at A, driving two and four pins with SN loaded
name = "fa_carry_fanout_sn_loaded"
input_slew_ps = 80.0
input_edge = "fall"

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.72
fanout = []

[[stage]]
cell = "FAx1_ASAP7_75t_R"
input = "CI"
sides = {A = 1, B = 0}
output = "CON"
loads_ff = {SN = 1.44}
wire_ff = 0.72
fanout = [{cell = "OAI21xp5_ASAP7_75t_R", pin = "B", sides = {A1 = 1, A2 = 0}}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.72
fanout = []

[[stage]]
cell = "FAx1_ASAP7_75t_R"
input = "A"
sides = {B = 0, CI = 1}
output = "CON"
loads_ff = {SN = 4.0}
wire_ff = 2.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "FAx1_ASAP7_75t_R", pin = "B", sides = {A = 1, CI = 0}},
          {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 1.44
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]
