ARMOS model: @TITLE@
.include @HEADER@
@MISMATCH@
.include @NETLIST@
.include network.sp

* supplies, enable and reference
VDDA vdda 0 {vdd}
VHIGH high 0 {vdd}
VREFSRC vref_src 0 0.2
RVREF vref_src vref 1k

* Ports of model_network: VDDA ENA VREF Q QB SEL_OPEN SEL_EXT SEL_SNS SNS REXT INT_RST, then the current
* readouts of the channel, the pedestal and the feedback switch. INT_RST high holds SUM on the integrator.
@NETWORKS@

.options klu
.control
set num_threads=1
@ANALYSIS@
.endc
.end
