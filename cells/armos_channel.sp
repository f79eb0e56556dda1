* ARMOS analog channel: the seven leaf cells wired as the analog top
.subckt armos_channel VDDA VSSA ENA CLK VREF SNS REXT SEL_OPEN SEL_EXT SEL_SNS INT_RST Q

XBIAS VDDA VSSA ENA ib_drv ib_vi vcm vcm_comp vcm_dump armos_bias
XVTOI VDDA VSSA ENA VREF ib_vi iref sum ib_int armos_vtoi
XDRIVE VDDA VSSA ENA ib_drv VREF sense gate armos_drive_amp
XCHSEL VDDA VSSA gate sense sum SNS REXT SEL_OPEN SEL_EXT SEL_SNS armos_chsel
XINTEG VDDA VSSA ENA ib_int vcm sum out INT_RST armos_integ
XCOMP VDDA VSSA ENA CLK out vcm_comp Q qb armos_comp
XFBSW VDDA VSSA vcm_dump iref Q qb sum armos_fbsw

.ends armos_channel
