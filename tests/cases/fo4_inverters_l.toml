# Six INVx1_L at fanout four with no wire, as fo4_inverters in R, an effort calibration case
name = "fo4_inverters_l"
input_slew_ps = 10.0
input_edge = "rise"

[[stage]]
cell = "INVx1_ASAP7_75t_L"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_L"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_L"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_L"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_L"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}]

[[stage]]
cell = "INVx1_ASAP7_75t_L"
input = "A"
sides = {}
wire_ff = 0.0
fanout = [{cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}, {cell = "INVx1_ASAP7_75t_L", pin = "A", sides = {}}]
