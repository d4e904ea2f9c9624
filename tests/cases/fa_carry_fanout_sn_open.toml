# FAx1_R CON entered at A and at B, driving three and four pins with SN open
name = "fa_carry_fanout_sn_open"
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
output = "CON"
loads_ff = {SN = 0.0}
wire_ff = 0.5
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.5
fanout = []

[[stage]]
cell = "FAx1_ASAP7_75t_R"
input = "B"
sides = {A = 0, CI = 1}
output = "CON"
loads_ff = {SN = 0.0}
wire_ff = 1.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}},
          {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 1.44
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]
