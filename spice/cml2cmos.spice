.subckt cml2cmos avdd dvdd vss ib in_p in_n out
xcore avdd dvdd vss ib in_p in_n out cml2cmos_core
.ends cml2cmos
