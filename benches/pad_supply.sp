* VDDA current of a pad bench over the whole run, for its 1 us averages
.control
let idd = -i(vdda)
wrdata supply.txt idd
.endc
