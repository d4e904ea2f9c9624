# Four INVx1 at fanout four with no wire from a 160 ps falling edge, an effort calibration case
name = "fo4_edge_160"
input_slew_ps = 160.0
input_edge = "fall"

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]
