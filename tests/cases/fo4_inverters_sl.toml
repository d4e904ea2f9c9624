# Six INVx1_SL at fanout four with no wire, as fo4_inverters in R, an effort calibration case
name = "fo4_inverters_sl"
input_slew_ps = 10.0
input_edge = "rise"

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_SL", pin = "A", sides = {}}]
