# FAx1_R SN entered at A, B and CI in turn with CON open, each SN driving the next adder, a parity calibration case
name = "fa_sum_chain"
input_slew_ps = 20.0
input_edge = "rise"

[[stage]]
cell = "FAx1_ASAP7_75t_R"
input = "A"
sides = {B = 0, CI = 0}
output = "SN"
loads_ff = {CON = 0.0}
wire_ff = 0.5
fanout = []

[[stage]]
cell = "FAx1_ASAP7_75t_R"
input = "B"
sides = {A = 1, CI = 0}
output = "SN"
loads_ff = {CON = 0.0}
wire_ff = 0.5
fanout = []

[[stage]]
cell = "FAx1_ASAP7_75t_R"
input = "CI"
sides = {A = 1, B = 1}
output = "SN"
loads_ff = {CON = 0.0}
wire_ff = 1.0
fanout = [{cell = "FAx1_ASAP7_75t_R", pin = "CI", sides = {A = 0, B = 0}}]

[[stage]]
cell = "FAx1_ASAP7_75t_R"
input = "A"
sides = {B = 0, CI = 1}
output = "SN"
loads_ff = {CON = 0.0}
wire_ff = 2.88
fanout = []

[[stage]]
cell = "FAx1_ASAP7_75t_R"
input = "B"
sides = {A = 0, CI = 0}
output = "SN"
loads_ff = {CON = 0.0}
wire_ff = 1.44
fanout = [{cell = "FAx1_ASAP7_75t_R", pin = "A", sides = {B = 1, CI = 1}}]
