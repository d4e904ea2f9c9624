# XNOR2xp5_R stages alone at fanout four from a 160 ps edge, entered at A with B high, an effort calibration case
name = "xnor_follow_slow"
input_slew_ps = 160.0
input_edge = "fall"

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "A"
sides = {B = 1}
wire_ff = 0.0
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}]

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "A"
sides = {B = 1}
wire_ff = 0.0
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}]

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "A"
sides = {B = 1}
wire_ff = 0.0
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}]

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
input = "A"
sides = {B = 1}
wire_ff = 0.0
fanout = [{cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}, {cell = "XNOR2xp5_ASAP7_75t_R", pin = "A", sides = {B = 1}}]
