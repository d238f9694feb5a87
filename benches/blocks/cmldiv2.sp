* cmldiv2 at 8 GHz, loaded by a second cmldiv2

* SUPPLIES
vdut vdda_dut 0 {vdd}
vload vdda_load 0 {vdd}
vssx vss 0 0

* CML CLOCK, 200 ohm source like a latch output
vinp src_p 0 pulse({vdd} {vdd-0.4} 0 20p 20p 42.5p 125p)
vinn src_n 0 pulse({vdd-0.4} {vdd} 0 20p 20p 42.5p 125p)
rinp src_p clk_p 200
rinn src_n clk_n 200

* BIAS
ibdut vdda_dut ib_dut 100u
ibload vdda_load ib_load 100u

* DEVICE AND NEXT STAGE
xdut clk_p clk_n out_p out_n ib_dut vdda_dut vss cmldiv2
xload out_p out_n next_p next_n ib_load vdda_load vss cmldiv2

.control
set num_threads=1
tran 1p 4n 0 1p
let diff = v(out_p)-v(out_n)
let common = (v(out_p)+v(out_n))/2

* A failed meas keeps its old value, so start each one from a value the checks reject
let t1 = -1
let t2 = -1
let high1 = -1
let vmax = -1
let vmin = -1
let vcm = -1
let idut = 1
meas tran t1 when diff=0 rise=4
meas tran t2 when diff=0 rise=8
meas tran high1 when diff=0 fall=1 from=$&t1
meas tran vmax max v(out_p) from=2n to=4n
meas tran vmin min v(out_p) from=2n to=4n
meas tran vcm avg common from=2n to=4n
meas tran idut avg i(vdut) from=2n to=4n

if t1 > 0 and t2 > t1 and high1 > t1 and vmin > 0 and vmax > vmin and vcm > 0 and idut < 0
  let freq = 4/(t2-t1)
  let duty = (high1-t1)/((t2-t1)/4)
  let swing = vmax-vmin
  let idd = -idut
  let power = -idut*v(vdda_dut)[0]
  print freq duty swing vcm idd power
else
  echo "error: a measurement failed"
  quit 1
end
.endc
.end
