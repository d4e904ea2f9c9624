# Six INVx1 at fanout four with no wire from the slowest index edge, an effort calibration case, also run stage by stage
name = "fo4_slow_edge"
input_slew_ps = 320.0
input_edge = "rise"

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
