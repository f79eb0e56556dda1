ARMOS wake-up sequence on transistors, 2048-cycle conversions
.param cycles=2048
.model sequencer d_cosim simulation="ivlng" delay=0.35n sim_args=["$ROOT/build/rtl/armos_seq_2048.vvp"]
.include channel_cells.sp
.include sequence_common.sp
.end
