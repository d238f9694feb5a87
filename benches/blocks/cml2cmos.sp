* cml2cmos at 1 GHz into tspc2

* SUPPLIES
vdut vdda_dut 0 {vdd}
vdutd vdig_dut 0 {vdig}
vloadd vdig_load 0 {vdig}
vssx vss 0 0

* CML CLOCK, 1 kohm source like a cmldiv2 output, starts at the common mode
vinp src_p 0 pwl(0 {vdd-0.2} 30p {vdd} 470p {vdd} 530p {vdd-0.4} 970p {vdd-0.4} 1000p {vdd-0.2}) r=0
vinn src_n 0 pwl(0 {vdd-0.2} 30p {vdd-0.4} 470p {vdd-0.4} 530p {vdd} 970p {vdd} 1000p {vdd-0.2}) r=0
rinp src_p in_p 1k
rinn src_n in_n 1k

* BIAS
ibdut vdda_dut ib_dut 100u

xdut in_p in_n out ib_dut vdda_dut vdig_dut vss cml2cmos
xload out fb vdig_load vss tspc2

.control
set num_threads=1
tran 2p 30n 0 2p
let half = v(vdig_dut)[0]/2

* A failed meas keeps its old value, so start each one from a value the checks reject
let t1 = -1
let tm = -1
let t2 = -1
let tf1 = -1
let tf2 = -1
let vmax = -1
let vmin = 1
let ia = 1
let id = 1
let t1fb = -1
let t2fb = -1

* Coupling caps settle in 5 ns and tspc2 loads alternate cycles unequally, so measure two cycles after 24
meas tran t1 when v(out)=$&half rise=24
meas tran tm when v(out)=$&half rise=25
meas tran t2 when v(out)=$&half rise=26
meas tran tf1 when v(out)=$&half fall=1 from=$&t1
meas tran tf2 when v(out)=$&half fall=1 from=$&tm
meas tran vmax max v(out) from=24n to=30n
meas tran vmin min v(out) from=24n to=30n
meas tran ia avg i(vdut) from=$&t1 to=$&t2
meas tran id avg i(vdutd) from=$&t1 to=$&t2
meas tran t1fb when v(fb)=$&half rise=1 from=$&t1
meas tran t2fb when v(fb)=$&half rise=2 from=$&t1

if t1 > 0 and tm > t1 and t2 > tm and tf1 > t1 and tf2 > tm and vmax > vmin and ia < 0 and id < 0 and t1fb > t1 and t2fb > t1fb
  let freq = 2/(t2-t1)
  let duty = ((tf1-t1)+(tf2-tm))/(t2-t1)
  let high = vmax
  let low = vmin
  let fb_freq = 1/(t2fb-t1fb)
  let idd = -ia
  let idig = -id
  let power = -ia*v(vdda_dut)[0]-id*v(vdig_dut)[0]
  print freq duty high low fb_freq idd idig power
else
  echo "error: a measurement failed"
  quit 1
end
.endc
.end
