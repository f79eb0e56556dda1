ARMOS channel with the REXT pad shorted, through its settling and a 64-cycle count
.param select_sensor=0
.param tmax=10n
.include channel_cells.sp
.include channel_common.sp
* the sequencer's SETTLE, and a count long enough to see the loop saturate
.param select_ext=1 rext=1 settle=64 cycles=64
.include pad_supply.sp
.end
