* Channel blocks around SUM, with an ammeter on every current into SUM
* Each H source copies its ammeter's current onto a spare node at 1 V per uA, so DC prints and .noise
* outputs read the current as a voltage. The copies load nothing in the circuit.
.subckt model_network VDDA ENA VREF Q QB SEL_OPEN SEL_EXT SEL_SNS SNS REXT INT_RST CH PED FB
XBIAS VDDA 0 ENA ib_drv ib_vi vcm vcm_comp vcm_dump armos_bias
XVTOI VDDA 0 ENA VREF ib_vi iref ped_pin ib_int armos_vtoi
XDRIVE VDDA 0 ENA ib_drv VREF sense gate armos_drive_amp
XCHSEL VDDA 0 gate sense ch_pin SNS REXT SEL_OPEN SEL_EXT SEL_SNS armos_chsel
XINTEG VDDA 0 ENA ib_int vcm_integ sum out INT_RST armos_integ
XFBSW VDDA 0 vcm_dump iref Q QB fb_pin armos_fbsw

* ammeters
VCH sum ch_pin 0
VPED sum ped_pin 0
VFB fb_pin sum 0
HCH CH 0 VCH 1e6
HPED PED 0 VPED 1e6
HFB FB 0 VFB 1e6

* The integrator's VCM input carries the AC test signal for its gain and the conductance at SUM.
VTEST vcm_integ vcm dc 0 ac 1
.ends model_network
