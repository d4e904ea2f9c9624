# Six XNOR2xp5 entered at B with A low at fanout four with no wire, from a 5 ps edge, a parity calibration case
name = "xnor_fanout_four"
input_slew_ps = 5.0
input_edge = "rise"

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "B"
sides = {A = 0}
wire_ff = 0.0
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}]

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "B"
sides = {A = 0}
wire_ff = 0.0
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}]

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "B"
sides = {A = 0}
wire_ff = 0.0
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}]

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "B"
sides = {A = 0}
wire_ff = 0.0
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}]

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "B"
sides = {A = 0}
wire_ff = 0.0
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}]

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "B"
sides = {A = 0}
wire_ff = 0.0
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}]
