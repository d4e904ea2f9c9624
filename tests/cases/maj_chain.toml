# MAJx2_R stages alone, entered at A, B and C, an effort calibration case
name = "maj_chain"
input_slew_ps = 40.0
input_edge = "rise"

[[stage]]
cell = "MAJx2_ASAP7_75t_R"
input = "A"
sides = {B = 1, C = 0}
wire_ff = 1.44
fanout = [{cell = "MAJx2_ASAP7_75t_R", pin = "C", sides = {A = 0, B = 1}}]

[[stage]]
cell = "MAJx2_ASAP7_75t_R"
input = "B"
sides = {A = 0, C = 1}
wire_ff = 46.08
fanout = []

[[stage]]
cell = "MAJx2_ASAP7_75t_R"
input = "C"
sides = {A = 1, B = 0}
wire_ff = 5.76
fanout = [{cell = "MAJx2_ASAP7_75t_R", pin = "A", sides = {B = 0, C = 1}}, {cell = "MAJx2_ASAP7_75t_R", pin = "B", sides = {A = 1, C = 0}}]

[[stage]]
cell = "MAJx2_ASAP7_75t_R"
input = "A"
sides = {B = 0, C = 1}
wire_ff = 57.11
fanout = []

[[stage]]
cell = "MAJx2_ASAP7_75t_R"
input = "B"
sides = {A = 1, C = 0}
wire_ff = 1.44
fanout = [{cell = "MAJx2_ASAP7_75t_R", pin = "C", sides = {A = 1, B = 0}}, {cell = "MAJx2_ASAP7_75t_R", pin = "C", sides = {A = 0, B = 1}}, {cell = "MAJx2_ASAP7_75t_R", pin = "A", sides = {B = 1, C = 0}}]

[[stage]]
cell = "MAJx2_ASAP7_75t_R"
input = "C"
sides = {A = 0, B = 1}
wire_ff = 11.52
fanout = [{cell = "MAJx2_ASAP7_75t_R", pin = "B", sides = {A = 0, C = 1}}]
