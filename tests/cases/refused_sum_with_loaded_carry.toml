# FAx1_R A to SN with B high and CI low, where CON switches too, with one FAx1 CI pin on CON
name = "refused_sum_with_loaded_carry"
refused = "SN follows CON inside the cell on this arc, and the SN tables hold CON open, so a load on CON is not timed"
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
input = "A"
sides = {B = 1, CI = 0}
output = "SN"
loads_ff = {CON = 0.686}
wire_ff = 1.0
fanout = []

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.5
fanout = []

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.5
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]
