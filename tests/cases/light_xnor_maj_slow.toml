# XNOR2xp5 driving one MAJx2 pin and MAJx2 driving one XNOR2xp5 pin, no wire, from a 320 ps fall
name = "light_xnor_maj_slow"
input_slew_ps = 320.0
input_edge = "fall"

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "B"
sides = {A = 0}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "MAJx2_ASAP7_75t_R"
input = "A"
sides = {B = 0, C = 1}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "B"
sides = {A = 0}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "MAJx2_ASAP7_75t_R"
input = "A"
sides = {B = 0, C = 1}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "B"
sides = {A = 0}
wire_ff = 0.0
fanout = []

[[stage]]
cell = "MAJx2_ASAP7_75t_R"
input = "A"
sides = {B = 0, C = 1}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]
