* iqdiv from a 16 GHz base-node clock, I and Q each loaded by cmlbuf and cmldiv2

* SUPPLIES
vdut vdda_dut 0 {vdd}
vload vdda_load 0 {vdd}
vssx vss 0 0

* VCO BASE NODES, 100 OHM SOURCE AT VB
vclkp src_p 0 sin({vdd-preset_vbdrop} {preset_amp} 16g 0 0 0)
vclkn src_n 0 sin({vdd-preset_vbdrop} {preset_amp} 16g 0 0 180)
rclkp src_p clk_p 100
rclkn src_n clk_n 100

* BIAS
ibdut vdda_dut ib_dut 100u
ibbufi vdda_load ib_bufi 100u
ibbufq vdda_load ib_bufq 100u
ibdivi vdda_load ib_divi 100u
ibdivq vdda_load ib_divq 100u

xdut clk_p clk_n i_p i_n q_p q_n ib_dut vdda_dut vss iqdiv

* LOADS, IDENTICAL ON I AND Q
xbufi i_p i_n bi_p bi_n ib_bufi vdda_load vss cmlbuf
xbufq q_p q_n bq_p bq_n ib_bufq vdda_load vss cmlbuf
xdivi i_p i_n di_p di_n ib_divi vdda_load vss cmldiv2
xdivq q_p q_n dq_p dq_n ib_divq vdda_load vss cmldiv2

* SERIALIZER CLOCK PINS, 50 fF behind 200 um of wire taken as 20 fF and 20 ohm in a pi
xwi1p bi_p vss cparasitic c=10f
xwi1n bi_n vss cparasitic c=10f
rwip bi_p si_p 20
rwin bi_n si_n 20
xwi2p si_p vss cparasitic c=60f
xwi2n si_n vss cparasitic c=60f
xwq1p bq_p vss cparasitic c=10f
xwq1n bq_n vss cparasitic c=10f
rwqp bq_p sq_p 20
rwqn bq_n sq_n 20
xwq2p sq_p vss cparasitic c=60f
xwq2n sq_n vss cparasitic c=60f

.control
set num_threads=1
tran 0.5p 3n 0 0.5p
let idiff = v(i_p)-v(i_n)
let qdiff = v(q_p)-v(q_n)
let icommon = (v(i_p)+v(i_n))/2
let vce1 = v(xdut.track_i)-v(xdut.tail_i_track)
let vce2 = v(xdut.hold_i)-v(xdut.tail_i_hold)
let vce3 = v(xdut.track_q)-v(xdut.tail_q_track)
let vce4 = v(xdut.hold_q)-v(xdut.tail_q_hold)

* A failed meas keeps its old value, so start each one from a value the checks reject
let ti1 = -1
let ti5 = -1
let tif = -1
let tqr = -1
let tqf = -1
let imax = -1
let imin = -1
let qmax = -1
let qmin = -1
let icm = -1
let vce1min = -1
let vce2min = -1
let vce3min = -1
let vce4min = -1
let tail1min = -1
let tail2min = -1
let tail3min = -1
let tail4min = -1
let idut = 1

* OUTPUT CROSSINGS
meas tran ti1 when idiff=0 rise=8
meas tran ti5 when idiff=0 rise=12
meas tran tif when idiff=0 fall=1 from=$&ti1
meas tran tqr when qdiff=0 rise=1 from=$&ti1
meas tran tqf when qdiff=0 fall=1 from=$&tif
meas tran imax max v(i_p) from=1.5n to=3n
meas tran imin min v(i_p) from=1.5n to=3n
meas tran qmax max v(q_p) from=1.5n to=3n
meas tran qmin min v(q_p) from=1.5n to=3n
meas tran icm avg icommon from=1.5n to=3n

* CLOCK PAIR HEADROOM
meas tran vce1min min vce1 from=1.5n to=3n
meas tran vce2min min vce2 from=1.5n to=3n
meas tran vce3min min vce3 from=1.5n to=3n
meas tran vce4min min vce4 from=1.5n to=3n
meas tran tail1min min v(xdut.tail_i_track) from=1.5n to=3n
meas tran tail2min min v(xdut.tail_i_hold) from=1.5n to=3n
meas tran tail3min min v(xdut.tail_q_track) from=1.5n to=3n
meas tran tail4min min v(xdut.tail_q_hold) from=1.5n to=3n
meas tran idut avg i(vdut) from=1.5n to=3n

if ti1 > 0 and ti5 > ti1 and tif > ti1 and tqr > ti1 and tqf > tif and imin > 0 and imax > imin and qmin > 0 and qmax > qmin and icm > 0 and vce1min > 0 and vce2min > 0 and vce3min > 0 and vce4min > 0 and tail1min > 0 and tail2min > 0 and tail3min > 0 and tail4min > 0 and idut < 0
  let period = (ti5-ti1)/4
  let freq = 1/period
  let duty_i = (tif-ti1)/period
  let iq_rise = 360*(tqr-ti1)/period
  let iq_fall = 360*(tqf-tif)/period
  let iq_error = (iq_rise+iq_fall)/2-90
  let swing_i = imax-imin
  let swing_q = qmax-qmin
  let vce_min = vce1min
  if vce2min < vce_min
    let vce_min = vce2min
  end
  if vce3min < vce_min
    let vce_min = vce3min
  end
  if vce4min < vce_min
    let vce_min = vce4min
  end
  let tail_min = tail1min
  if tail2min < tail_min
    let tail_min = tail2min
  end
  if tail3min < tail_min
    let tail_min = tail3min
  end
  if tail4min < tail_min
    let tail_min = tail4min
  end
  let idd = -idut
  let power = -idut*v(vdda_dut)[0]
  print freq duty_i swing_i swing_q icm iq_rise iq_fall iq_error vce_min tail_min idd power
else
  echo "error: a measurement failed"
  quit 1
end
.endc
.end
