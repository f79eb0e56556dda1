ARMOS channel, one 256-cycle count of the open input
.param select_sensor=0
* The deviations are peaks within a cycle, and steps of up to 10 ns land on the trapezoidal rule's ringing or
* step over the dump node's spikes. At ff with high resistors the SUM excursion read 23 mV with 10 ns steps,
* 8.9 mV with 2 ns and 7.9 mV with 1 ns.
.param tmax=1n
.include channel_cells.sp
.include channel_common.sp
.end
