# XNOR2xp5_R stages alone at fanout four from a 160 ps edge, an effort calibration case
name = "xnor_slow_edge"
input_slew_ps = 160.0
input_edge = "fall"

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "A"
sides = {B = 0}
wire_ff = 0.0
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}]

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "A"
sides = {B = 1}
wire_ff = 0.0
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 0}}]

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "B"
sides = {A = 0}
wire_ff = 0.0
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 1}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 1}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "B", sides = {A = 1}}]

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "B"
sides = {A = 1}
wire_ff = 0.0
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 0}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 0}}]
