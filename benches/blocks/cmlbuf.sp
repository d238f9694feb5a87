* cmlbuf at 8 GHz into the serializer clock pin

* SUPPLIES
vdut vdda_dut 0 {vdd}
vssx vss 0 0

* CML CLOCK, 200 ohm source like a latch output
vinp src_p 0 pulse({vdd} {vdd-0.4} 0 20p 20p 42.5p 125p)
vinn src_n 0 pulse({vdd-0.4} {vdd} 0 20p 20p 42.5p 125p)
rinp src_p in_p 200
rinn src_n in_n 200

* BIAS
ibdut vdda_dut ib_dut 100u

xdut in_p in_n out_p out_n ib_dut vdda_dut vss cmlbuf

* SERIALIZER CLOCK PINS, 50 fF behind 200 um of wire taken as 20 fF and 20 ohm in a pi
xw1p out_p vss cparasitic c=10f
xw1n out_n vss cparasitic c=10f
rwp out_p pin_p 20
rwn out_n pin_n 20
xw2p pin_p vss cparasitic c=60f
xw2n pin_n vss cparasitic c=60f

.control
set num_threads=1
tran 1p 3n 0 1p
let diff = v(pin_p)-v(pin_n)
let common = (v(pin_p)+v(pin_n))/2

* A failed meas keeps its old value, so start each one from a value the checks reject
let t1 = -1
let t2 = -1
let high1 = -1
let vmax = -1
let vmin = -1
let vcm = -1
let idut = 1
let tr20 = -1
let tr80 = -1
let tf80 = -1
let tf20 = -1
meas tran t1 when diff=0 rise=10
meas tran t2 when diff=0 rise=14
meas tran high1 when diff=0 fall=1 from=$&t1
meas tran vmax max v(pin_p) from=1.5n to=3n
meas tran vmin min v(pin_p) from=1.5n to=3n
meas tran vcm avg common from=1.5n to=3n
meas tran idut avg i(vdut) from=1.5n to=3n

* EDGES AT THE PIN, 20 TO 80 PERCENT
let low20 = vmin+0.2*(vmax-vmin)
let high80 = vmin+0.8*(vmax-vmin)
meas tran tr20 when v(pin_p)=$&low20 rise=1 from=$&t1
meas tran tr80 when v(pin_p)=$&high80 rise=1 from=$&tr20
meas tran tf80 when v(pin_p)=$&high80 fall=1 from=$&tr80
meas tran tf20 when v(pin_p)=$&low20 fall=1 from=$&tf80

if t1 > 0 and t2 > t1 and high1 > t1 and vmin > 0 and vmax > vmin and vcm > 0 and idut < 0 and tr20 > t1 and tr80 > tr20 and tf80 > tr80 and tf20 > tf80
  let freq = 4/(t2-t1)
  let duty = (high1-t1)/((t2-t1)/4)
  let swing = vmax-vmin
  let rise = tr80-tr20
  let fall = tf20-tf80
  let idd = -idut
  let power = -idut*v(vdda_dut)[0]
  print freq duty swing vcm rise fall idd power
else
  echo "error: a measurement failed"
  quit 1
end
.endc
.end
