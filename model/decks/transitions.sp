ARMOS model: charge per transition of the feedback switch, with its real neighbours
.include @HEADER@
.include @NETLIST@

* supplies, bias and reference
VDD vdda 0 {vdd}
VENA ena 0 {vdd}
VREFSRC vref_src 0 0.2
RVREF vref_src vref 1k
XBIAS vdda 0 ena ib_drv ib_vi vcm vcm_comp vcm_dump armos_bias
* stands in for the drive amplifier's bias input
XDRVLOAD ib_drv ib_drv vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVTOI vdda 0 ena vref ib_vi iref_out sum ib_int armos_vtoi

* The integrator held in reset keeps SUM at VCM.
XINTEG vdda 0 ena ib_int vcm sum out ena armos_integ
CSUM sum 0 0.15p

* steering pair between two ammeters
VIREFSENSE iref_out iref 0
XFBSW vdda 0 vcm_dump iref q qb sum_pin armos_fbsw
VSUMSENSE sum_pin sum 0

* complementary steering signals, 1 ns edges through 100 Ohm
VQSRC q_src 0 PULSE(0 {vdd} 50n 1n 1n 99n 200n)
VQBSRC qb_src 0 PULSE({vdd} 0 50n 1n 1n 99n 200n)
RQ q_src q 100
RQB qb_src qb 100

* The transient starts from the operating point with the reference dumped, which is close to the switching
* steady state, so two periods after 0.5 us give the charge within 0.01 fC of a 7 us start at tt. The charge
* needs steps of 0.05 ns: 0.1 ns and 0.2 ns steps moved it by +0.5 fC and -1.6 fC.
.options klu
.control
set num_threads=1
save i(VSUMSENSE) i(VIREFSENSE)
tran 0.02n 0.9u 0 0.05n
meas tran q_sum integ i(VSUMSENSE) from=0.5u to=0.9u
meas tran q_ref integ i(VIREFSENSE) from=0.5u to=0.9u
let qerr_fc = (q_sum - q_ref/2)/4*1e15
echo "qerr_fc = $&qerr_fc"
.endc
.end
