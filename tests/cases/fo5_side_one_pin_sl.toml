# Eight INVx1 at fanout five with no wire from a 2.0 ps fall, each side inverter driving one INVx1 pin
name = "fo5_side_one_pin_sl"
input_slew_ps = 2.0
input_edge = "fall"

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}]

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}]

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}]

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}]

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}]

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}]

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}]

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}, drives = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]}]
