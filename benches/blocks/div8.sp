* div8 testbench: clk_count frequency and duty from the 500 MHz feedback clock

* SUPPLIES
Vdig vdig 0 {vdig}
Vload vload 0 {vdig}
Vss vss 0 0

* FEEDBACK CLOCK, 500 MHz with 50 ps edges through the tspc2 output resistance
Vref src 0 pulse(0 {vdig} 0.5n 50p 50p 0.95n 2n)
Rref src in 200

* DEVICE UNDER TEST
Xdut in out vdig vss div8

* COUNTER CLOCK ROOT
Xroot clk_count out vload vss sg13g2_buf_4
Ctree clk_count vss 50f

.control
set num_threads=1
tran 5p 60n 0 20p

let vth = 0.5*v(vdig)[0]
meas tran t2 when v(out)=$&vth rise=2
meas tran t3 when v(out)=$&vth rise=3
meas tran tf when v(out)=$&vth fall=1 td=$&t2
meas tran iavg avg i(Vdig) from=$&t2 to=$&t3

let f_out = 1/(t3 - t2)
let duty = (tf - t2)/(t3 - t2)
let idd = -iavg
echo "f_out = $&f_out"
echo "duty = $&duty"
echo "idd = $&idd"
.endc

.end
