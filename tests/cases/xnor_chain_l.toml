# XNOR2xp5_L stages alone, entered at A and B in both senses as in xnor_chain, an effort calibration case
name = "xnor_chain_l"
input_slew_ps = 20.0
input_edge = "rise"

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_L"
input = "A"
sides = {B = 1}
wire_ff = 0.72
fanout = [{cell = "XNOR2xp5_ASAP7_75t_L", pin = "A", sides = {B = 0}}]

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_L"
input = "A"
sides = {B = 0}
wire_ff = 1.44
fanout = []

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_L"
input = "B"
sides = {A = 0}
wire_ff = 0.36
fanout = [{cell = "XNOR2xp5_ASAP7_75t_L", pin = "B", sides = {A = 1}}, {cell = "XNOR2xp5_ASAP7_75t_L", pin = "A", sides = {B = 1}}]

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_L"
input = "B"
sides = {A = 1}
wire_ff = 5.76
fanout = []

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_L"
input = "A"
sides = {B = 1}
wire_ff = 0.36
fanout = [{cell = "XNOR2xp5_ASAP7_75t_L", pin = "A", sides = {B = 0}}, {cell = "XNOR2xp5_ASAP7_75t_L", pin = "B", sides = {A = 0}}, {cell = "XNOR2xp5_ASAP7_75t_L", pin = "B", sides = {A = 1}}]

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_L"
input = "A"
sides = {B = 0}
wire_ff = 2.88
fanout = [{cell = "XNOR2xp5_ASAP7_75t_L", pin = "B", sides = {A = 0}}]
