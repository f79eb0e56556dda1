ARMOS wake-up sequence on transistors, 256-cycle conversions
.param cycles=256
.model sequencer d_cosim simulation="ivlng" delay=0.35n sim_args=["$ROOT/build/rtl/armos_seq_256.vvp"]
.include channel_cells.sp
.include sequence_common.sp
.end
