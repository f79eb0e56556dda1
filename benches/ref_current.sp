* ref_current: supply currents of armos_vtoi and armos_fbsw, enabled and powered down
.include ../cells/armos_vtoi.sp
.include ../cells/armos_fbsw.sp
.param vdd=1.8

* supplies, one a block
VDDV vdda_vtoi 0 {vdd}
VDDF vdda_fbsw 0 {vdd}
VDD vdda 0 {vdd}
VREFSRC vref_src 0 0.2
RVREF vref_src vref 1k

* enable, bias and VCM follow ENA as armos_bias drives them
VENA ena 0 PWL(0 {vdd} 20u {vdd} 20.01u 0)
GIBVI ib_vi 0 ena 0 {1u/vdd}
RVCM_TOP ena vcm 900k
RVCM_BOT vcm 0 900k
CVCM vcm 0 20p

* summing node held at VCM, integrator bias load
ESUM sum 0 vcm 0 1
VINT ib_int 0 {vdd/2}

XVTOI vdda_vtoi 0 ena vref ib_vi iref_out iped ib_int armos_vtoi
VIPEDSENSE sum iped 0
VIREFSENSE iref_out iref 0
XFBSW vdda_fbsw 0 vcm iref q qb sum armos_fbsw

* Q held low, dump switch on
VQ q 0 0
VQB qb 0 {vdd}

.control
set num_threads=1
save i(VDDV) i(VDDF) i(VIREFSENSE) i(VIPEDSENSE) i(VINT)
tran 20n 60u
meas tran ivtoi avg i(VDDV) from=10u to=20u
meas tran ifbsw avg i(VDDF) from=10u to=20u
meas tran iref_avg avg i(VIREFSENSE) from=10u to=20u
meas tran iped_avg avg i(VIPEDSENSE) from=10u to=20u
meas tran iint_avg avg i(VINT) from=10u to=20u
meas tran ivtoi_off avg i(VDDV) from=50u to=60u
meas tran ifbsw_off avg i(VDDF) from=50u to=60u
meas tran iref_off avg i(VIREFSENSE) from=50u to=60u
let iref_ua = iref_avg*1e6
let iped_na = iped_avg*1e9
let ib_int_ua = iint_avg*1e6
let vtoi_supply_ua = -ivtoi*1e6

* Rref and IREF each carry Iref, the rest is the block's own budget
let vtoi_extra_ua = vtoi_supply_ua - 2*iref_ua
let fbsw_bias_ua = -ifbsw*1e6
let vtoi_off_na = -ivtoi_off*1e9
let fbsw_off_na = -ifbsw_off*1e9
let iref_off_na = iref_off*1e9
echo "iref_ua = $&iref_ua"
echo "iped_na = $&iped_na"
echo "ib_int_ua = $&ib_int_ua"
echo "vtoi_supply_ua = $&vtoi_supply_ua"
echo "vtoi_extra_ua = $&vtoi_extra_ua"
echo "fbsw_bias_ua = $&fbsw_bias_ua"
echo "vtoi_off_na = $&vtoi_off_na"
echo "fbsw_off_na = $&fbsw_off_na"
echo "iref_off_na = $&iref_off_na"
.endc
.end
