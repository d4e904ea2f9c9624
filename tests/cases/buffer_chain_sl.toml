# BUFx8_SL stages alone at the loads of buffer_chain in R, an effort calibration case
name = "buffer_chain_sl"
input_slew_ps = 40.0
input_edge = "rise"

[[stage]]
cell = "BUFx8_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 5.76
fanout = []

[[stage]]
cell = "BUFx8_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 229.37
fanout = [{cell = "BUFx8_ASAP7_75t_SL", pin = "A", sides = {}}]

[[stage]]
cell = "BUFx8_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 46.08
fanout = [{cell = "BUFx8_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "BUFx8_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "BUFx8_ASAP7_75t_SL", pin = "A", sides = {}}]

[[stage]]
cell = "BUFx8_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 184.32
fanout = []

[[stage]]
cell = "BUFx8_ASAP7_75t_SL"
input = "A"
sides = {}
wire_ff = 5.76
fanout = [{cell = "BUFx8_ASAP7_75t_SL", pin = "A", sides = {}}, {cell = "BUFx8_ASAP7_75t_SL", pin = "A", sides = {}}]
