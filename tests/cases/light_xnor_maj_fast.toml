# XNOR2xp5 driving one MAJx2 pin and MAJx2 driving one XNOR2xp5 pin, no wire, from a 5 ps rise
name = "light_xnor_maj_fast"
input_slew_ps = 5.0
input_edge = "rise"

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "A"
sides = {B = 1}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "MAJx2_ASAP7_75t_R"
input = "A"
sides = {B = 1, C = 0}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "A"
sides = {B = 1}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "MAJx2_ASAP7_75t_R"
input = "A"
sides = {B = 1, C = 0}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "A"
sides = {B = 1}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "MAJx2_ASAP7_75t_R"
input = "A"
sides = {B = 1, C = 0}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]
