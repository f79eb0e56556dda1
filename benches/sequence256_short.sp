ARMOS wake-up sequence on transistors, 256-cycle conversions, sensor pad shorted
.param cycles=256
.model sequencer d_cosim simulation="ivlng" delay=0.35n sim_args=["$ROOT/build/rtl/armos_seq_256.vvp"]
.include channel_cells.sp
.include sequence_common.sp
* ngspice keeps the last value of a repeated .param, so this one replaces the common body's 20 kOhm.
.param rsens=1
.end
