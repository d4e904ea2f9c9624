# XNOR2xp5_R stages alone, entered at A with B high, so every stage follows its input, an effort calibration case
name = "xnor_follow"
input_slew_ps = 20.0
input_edge = "rise"

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "A"
sides = {B = 1}
wire_ff = 0.72
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}]

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "A"
sides = {B = 1}
wire_ff = 5.76
fanout = []

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "A"
sides = {B = 1}
wire_ff = 0.0
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}]

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "A"
sides = {B = 1}
wire_ff = 19.96
fanout = []

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "A"
sides = {B = 1}
wire_ff = 1.44
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}]
