* zupathcheck path: @CASE@
.include "@MODELCARD@"
.include "@NETLIST@"
.temp @TEMP@
* Source stepping finds the operating point, as in the arc decks
.options gminsteps=0
.param vsupply=@VDD@

vdd vdd 0 'vsupply'
vss vss 0 0
@SOURCE@
@STAGES@

.control
@SECTIONS@
quit
.endc
.end
