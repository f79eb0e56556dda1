* The analog top and its seven cells; the kit's standard cells for the logic's outputs come from the configuration
.include ../cells/armos_channel.sp
.include ../cells/armos_bias.sp
.include ../cells/armos_vtoi.sp
.include ../cells/armos_drive_amp.sp
.include ../cells/armos_chsel.sp
.include ../cells/armos_integ.sp
.include ../cells/armos_comp.sp
.include ../cells/armos_fbsw.sp
