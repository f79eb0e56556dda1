ARMOS channel, one 256-cycle count of the open input
.param select_sensor=0
.include channel_common.sp
.end
