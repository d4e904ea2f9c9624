* zupathcheck pin capacitance: @CELL@
.include "@MODELCARD@"
.include "@NETLIST@"
.temp @TEMP@
* Source stepping finds the operating point; gmin stepping left BUFx8_R's
* first stage at 50 mV with its input low
.options gminsteps=0
.param vsupply=@VDD@ ta=@EDGE_START@ cstd=1f
@DRIVE@
@PARAMS@
@NODESETS@

vdd vdd 0 'vsupply'
vss vss 0 0
@SOURCES@
xdut @PORTS@ @CELL@
@LOADS@

.control
@SECTIONS@
quit
.endc
.end
