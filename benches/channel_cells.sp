* The analog top, its seven cells and the kit's standard cells for the logic's outputs
.include ../cells/armos_channel.sp
.include ../cells/armos_bias.sp
.include ../cells/armos_vtoi.sp
.include ../cells/armos_drive_amp.sp
.include ../cells/armos_chsel.sp
.include ../cells/armos_integ.sp
.include ../cells/armos_comp.sp
.include ../cells/armos_fbsw.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
