ARMOS model: noise of the currents into SUM at 100 kOhm, the integrator's gain and the conductance at SUM
.include @HEADER@
.include @NETLIST@
.include network.sp

* supplies, enable and reference
VDDA vdda 0 {vdd}
VHIGH high 0 {vdd}
VREFSRC vref_src 0 dc 0.2 ac 0
RVREF vref_src vref 1k

* sensor selected with Q high, integrator in reset holding SUM
XN vdda high vref high 0 0 0 high sns rext high ch ped fb model_network
RS sns 0 @SENSOR@
CS sns 0 10p
RE rext 0 49.9k
CE rext 0 10p

* KLU breaks .noise, so this deck keeps the default solver.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* In reset the integrator follows its VCM input, so T = SUM/(VCM input - SUM) is its gain at 1 Hz. The
* currents that follow SUM there give the conductance at SUM.
ac dec 1 1 10
let integ_gain = abs(v(xn.sum)[0]/(v(xn.vcm_integ)[0] - v(xn.sum)[0]))
let sum_conductance = abs((v(ch)[0] + v(ped)[0] - v(fb)[0])*1e-6/(v(xn.sum)[0] - v(xn.vcm)[0]))
echo "integ_gain = $&integ_gain"
echo "sum_conductance = $&sum_conductance"

* one-sided spectra of the three currents into SUM, 1 V per uA
noise v(ch) VREFSRC dec 10 1 100meg
setplot noise1
wrdata noise_channel.txt onoise_spectrum
noise v(fb) VREFSRC dec 10 1 100meg
setplot noise3
wrdata noise_feedback.txt onoise_spectrum
noise v(ped) VREFSRC dec 10 1 100meg
setplot noise5
wrdata noise_pedestal.txt onoise_spectrum

* threshold noise seen by the comparator: OUT against VCM, with OUT on SUM in reset
noise v(xn.out, xn.vcm) VREFSRC dec 10 1 100meg
setplot noise8
let threshold_rms = onoise_total
echo "threshold_rms = $&threshold_rms"
.endc
.end
