# FAx1_R SN entered at B and at A with CON carrying one and two standard loads, which the SN tables leave out
name = "fa_sum_con_loaded"
input_slew_ps = 20.0
input_edge = "rise"

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.5
fanout = []

[[stage]]
cell = "FAx1_ASAP7_75t_R"
input = "B"
sides = {A = 0, CI = 0}
output = "SN"
loads_ff = {CON = 1.0}
wire_ff = 0.5
fanout = []

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.5
fanout = []

[[stage]]
cell = "FAx1_ASAP7_75t_R"
input = "A"
sides = {B = 1, CI = 1}
output = "SN"
loads_ff = {CON = 2.0}
wire_ff = 1.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]
