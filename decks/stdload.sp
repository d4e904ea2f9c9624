* zupathcheck standard load: @CELL@
.include "@MODELCARD@"
.include "@NETLIST@"
.temp @TEMP@
* Source stepping finds the operating point; gmin stepping left BUFx8_R's
* first stage at 50 mV with its input low
.options gminsteps=0
.param vsupply=@VDD@ ta=@EDGE_START@ cstd=1f st_drv=0 en_drv=0
@DRIVE@
@NODESETS@

vdd vdd 0 'vsupply'
vss vss 0 0
@SOURCES@
@LOADS@
@REFERENCE@

.control
@SECTIONS@
quit
.endc
.end
