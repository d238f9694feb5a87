* pfd testbench: UP and DN pulse widths against the ref to fb offset

.param offset=0

* SUPPLIES
Vdig vdig 0 {vdig}
Vload vload 0 {vdig}
Vss vss 0 0

* REF AND FB, 500 MHz with 50 ps edges through 200 ohm, fb shifted by offset
Vref sref 0 pulse(0 {vdig} 1n 50p 50p 0.95n 2n)
Rref sref ref 200
Vfb sfb 0 pulse(0 {vdig} {1n+offset} 50p 50p 0.95n 2n)
Rfb sfb fb 200

* DEVICE UNDER TEST
Xdut ref fb up dn vdig vss pfd

* LOADS, the dzpump input inverters
Xlu upl up vload vss sg13g2_inv_2
Xld dnl dn vload vss sg13g2_inv_2

.control
set num_threads=1

* IN PHASE
tran 2p 9n 0 10p
let vth = 0.5*v(vdig)[0]
meas tran ur when v(up)=$&vth rise=1 td=6.5n
meas tran uf when v(up)=$&vth fall=1 td=6.5n
meas tran dr when v(dn)=$&vth rise=1 td=6.5n
meas tran df when v(dn)=$&vth fall=1 td=6.5n
meas tran iavg avg i(Vdig) from=5n to=9n
let up_width_0 = uf - ur
let dn_width_0 = df - dr
let idd = -iavg
echo "up_width_0 = $&up_width_0"
echo "dn_width_0 = $&dn_width_0"
echo "idd = $&idd"

* REF LEADS BY 300 ps
alterparam offset=300p
reset
tran 2p 9n 0 10p
let vth = 0.5*v(vdig)[0]
meas tran ur when v(up)=$&vth rise=1 td=6.5n
meas tran uf when v(up)=$&vth fall=1 td=6.5n
meas tran dr when v(dn)=$&vth rise=1 td=6.5n
meas tran df when v(dn)=$&vth fall=1 td=6.5n
let lead_300p = (uf - ur) - (df - dr)
echo "lead_300p = $&lead_300p"

* FB LEADS BY 300 ps
alterparam offset=-300p
reset
tran 2p 9n 0 10p
let vth = 0.5*v(vdig)[0]
meas tran ur when v(up)=$&vth rise=1 td=6.2n
meas tran uf when v(up)=$&vth fall=1 td=6.2n
meas tran dr when v(dn)=$&vth rise=1 td=6.2n
meas tran df when v(dn)=$&vth fall=1 td=6.2n
let lag_300p = (df - dr) - (uf - ur)
echo "lag_300p = $&lag_300p"
.endc

.end
