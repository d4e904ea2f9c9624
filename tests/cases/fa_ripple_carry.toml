# A ripple carry of FAx1_R, CI to CON with SN driving one pin, each CON inverted into the next CI, an inverting calibration case
name = "fa_ripple_carry"
input_slew_ps = 40.0
input_edge = "rise"

[[stage]]
cell = "FAx1_ASAP7_75t_R"
input = "CI"
sides = {A = 1, B = 0}
output = "CON"
loads_ff = {SN = 1.0}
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
input = "CI"
sides = {A = 0, B = 1}
output = "CON"
loads_ff = {SN = 1.0}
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
input = "CI"
sides = {A = 1, B = 0}
output = "CON"
loads_ff = {SN = 1.0}
wire_ff = 0.5
fanout = []

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.5
fanout = [{cell = "FAx1_ASAP7_75t_R", pin = "CI", sides = {A = 0, B = 1}}]
