ARMOS channel, one 256-cycle count of a 20 kOhm sensor
.param select_sensor=1
.param tmax=10n
.include channel_cells.sp
.include channel_common.sp
.end
