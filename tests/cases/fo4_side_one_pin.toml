# Eight INVx1 at fanout four with no wire from a 2.2 ps fall, each side inverter driving one INVx1 pin
name = "fo4_side_one_pin"
input_slew_ps = 2.2
input_edge = "fall"
unmet = "the project's Liberty reads it more than 10% fast, because each side inverter's Miller charge lengthens its driver's edge beyond the one that a capacitor of the written value gives"

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}]

[[stage]]
cell = "INVx1_ASAP7_75t_R"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_R", pin = "A", sides = {}}]}]
