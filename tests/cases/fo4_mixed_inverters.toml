# Six INVx1 at fanout four with no wire, each stage and load in another flavour
name = "fo4_mixed_inverters"
input_slew_ps = 10.0
input_edge = "fall"

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_L"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_L"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]
