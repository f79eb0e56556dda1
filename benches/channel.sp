ARMOS channel, one 256-cycle count of a 20 kOhm sensor
.param select_sensor=1
.param tmax=10n
.include channel_cells.sp
.include channel_common.sp

* Iref is the current in Rref, VFB over the bank's Rref of this corner. VFB keeps its name in the extraction of
* armos_vtoi while that matches its schematic. A second reference of the corner, read at its IREF port, gave the
* same 13.96 uA at tt and made each run half as long again.
.save v(xch.xvtoi.vfb)

.control
meas tran rtop_avg avg v(xch.xvtoi.vfb) from=$&t0 to=$&t1
let iref_ua = 1e6*rtop_avg/rref
print iref_ua
.endc
.end
