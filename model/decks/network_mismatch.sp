ARMOS model: offsets and mirror ratio of the channel blocks over mismatch copies
.include @HEADER@
* Every copy below draws its own mismatch with the kit's switch on. The seed is the run's own, so the draws are
* the same at every run.
.param MC_MM_SWITCH=1
.include @NETLIST@
.include network.sp

* supplies, enable and reference
VDDA vdda 0 {vdd}
VHIGH high 0 {vdd}
VREFSRC vref_src 0 0.2
RVREF vref_src vref 1k

* Rext selected with Q high, so each copy's Iref flows into SUM
@COPIES@

.options klu
.control
set num_threads=1
op
@PRINTS@
.endc
.end
