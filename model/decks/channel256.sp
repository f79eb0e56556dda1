ARMOS model: the transistors' count of a 20 kOhm sensor, through the channel bench's own body
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/armos_channel.sp
.param select_sensor=1 tmax=10n
.include @ROOT@/benches/channel_common.sp

* The bench body sets typical supplies of its own, so the corner's follow it and take their place.
.param vdd=@VDD@ vddd=@VDDD@ cycles=@CYCLES@ rsens=@SENSOR@
.end
