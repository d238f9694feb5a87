* Power of the whole IP near lock, output buffers into the serializer load included
.include ../spice/txpll.sp
.include top.sp
.param code=6 vtune0=1.112 tenable=25n

.control
set num_threads=1
tran 1.25p 45n 0 1.25p
let analog_w = -i(vdda)*v(vdda)
let digital_w = -i(vdig)*v(vdig)
meas tran analog_avg avg analog_w from=25n to=45n
meas tran digital_avg avg digital_w from=25n to=45n
let analog_mw = 1000*analog_avg
let digital_mw = 1000*digital_avg
let total_mw = analog_mw + digital_mw
print analog_mw digital_mw total_mw
.endc
