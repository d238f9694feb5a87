* Power of the whole IP near lock, output buffers into the serializer load included
.include top.sp

.control
set num_threads=1
tran 2p 20n 0 2p
let analog_w = -i(vdda)*v(vdda)
let digital_w = -i(vdig)*v(vdig)
meas tran analog_avg avg analog_w from=10n to=20n
meas tran digital_avg avg digital_w from=10n to=20n
let analog_mw = 1000*analog_avg
let digital_mw = 1000*digital_avg
let total_mw = analog_mw + digital_mw
print analog_mw digital_mw total_mw
.endc
