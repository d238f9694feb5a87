* tspc2 testbench: 1 GHz and 1.5 GHz clock divided to the feedback clock

.param fclk=1e9

* SUPPLIES
Vdig vdig 0 {vdig}
Vload vload 0 {vdig}
Vss vss 0 0

* CLOCK FROM cml2cmos, 50 ps edges through its output resistance
Vclk src 0 pulse(0 {vdig} 0.2n 50p 50p {0.5/fclk-50p} {1/fclk})
Rclk src clk 200

* DEVICE UNDER TEST
Xdut clk fb vdig vss tspc2

* LOADS, the fb flip-flop of pfd and the first stage of div8
Xpfd qa qan fb vload vload vload vss sg13g2_dfrbp_1
Xdiv qb qbn fb qbn vload vload vss sg13g2_dfrbp_1

.control
set num_threads=1

* NOMINAL 1 GHz
tran 2p 20n 0 10p
let vth = 0.5*v(vdig)[0]
meas tran t4 when v(fb)=$&vth rise=4
meas tran t8 when v(fb)=$&vth rise=8
meas tran tf when v(fb)=$&vth fall=1 td=$&t4
meas tran iavg avg i(Vdig) from=$&t4 to=$&t8
let f_out = 4/(t8 - t4)
let duty = (tf - t4)*f_out
let idd = -iavg
echo "f_out = $&f_out"
echo "duty = $&duty"
echo "idd = $&idd"

* MARGIN AT 1.5 GHz
alterparam fclk=1.5e9
reset
tran 2p 14n 0 8p
let vth = 0.5*v(vdig)[0]
meas tran u4 when v(fb)=$&vth rise=4
meas tran u8 when v(fb)=$&vth rise=8
let f_out_max = 4/(u8 - u4)
echo "f_out_max = $&f_out_max"
.endc

.end
