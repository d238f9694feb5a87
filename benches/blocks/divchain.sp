* divider chain from the VCO base nodes to the 1 GHz CMOS clock

* SUPPLIES, ONE PER BLOCK
viq vdda_iq 0 {vdd}
vbufi vdda_bufi 0 {vdd}
vbufq vdda_bufq 0 {vdd}
vdiv1 vdda_div1 0 {vdd}
vdiv2 vdda_div2 0 {vdd}
vdiv3 vdda_div3 0 {vdd}
vdivq vdda_divq 0 {vdd}
vc2c vdda_c2c 0 {vdd}
vc2cd vdig_c2c 0 {vdig}
vtspc vdig_tspc 0 {vdig}
vssx vss 0 0

* VCO BASE NODES, 100 OHM SOURCE AT VB
vclkp src_p 0 sin({vdd-preset_vbdrop} {preset_amp} 16g 0 0 0)
vclkn src_n 0 sin({vdd-preset_vbdrop} {preset_amp} 16g 0 0 180)
rclkp src_p base_p 100
rclkn src_n base_n 100

* BIAS
ibiq vdda_iq ib_iq 100u
ibbufi vdda_bufi ib_bufi 100u
ibbufq vdda_bufq ib_bufq 100u
ibdiv1 vdda_div1 ib_div1 100u
ibdiv2 vdda_div2 ib_div2 100u
ibdiv3 vdda_div3 ib_div3 100u
ibdivq vdda_divq ib_divq 100u
ibc2c vdda_c2c ib_c2c 100u

* CHAIN
xiq base_p base_n i_p i_n q_p q_n ib_iq vdda_iq vss iqdiv
xbufi i_p i_n bi_p bi_n ib_bufi vdda_bufi vss cmlbuf
xbufq q_p q_n bq_p bq_n ib_bufq vdda_bufq vss cmlbuf
xdiv1 i_p i_n d4_p d4_n ib_div1 vdda_div1 vss cmldiv2
xdiv2 d4_p d4_n d2_p d2_n ib_div2 vdda_div2 vss cmldiv2
xdiv3 d2_p d2_n d1_p d1_n ib_div3 vdda_div3 vss cmldiv2
xdivq q_p q_n dq_p dq_n ib_divq vdda_divq vss cmldiv2
xc2c d1_p d1_n clk1g ib_c2c vdda_c2c vdig_c2c vss cml2cmos
xtspc clk1g fb vdig_tspc vss tspc2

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

* CONVERGENCE
* 1 Gohm from every node gives the dynamic nodes of cml2cmos and tspc2 a DC path, as in the loop bench.
* Without it the operating point failed at the slow-and-cold crossing.
.option rshunt=1e9

.control
set num_threads=1
tran 1p 30n 0 1p
let half = v(vdig_c2c)[0]/2

* A failed meas keeps its old value, so start each one from a value the checks reject
foreach name t1 tm t2 tf1 tf2 cmax ti1 ti5 tif tqr tqf simax simin imax imin vce1min vce2min vce3min vce4min d4max d4min d1max d1min fbr1 fbr2
  let $name = -1
end
foreach name cmin iiq ibufi ibufq idiv1 idiv2 idiv3 idivq ic2c ic2cd
  let $name = 1
end

* 1 GHZ CMOS CLOCK
* Coupling caps in cml2cmos settle in 5 ns and tspc2 loads alternate cycles unequally, so measure two cycles after 24
meas tran t1 when v(clk1g)=$&half rise=24
meas tran tm when v(clk1g)=$&half rise=25
meas tran t2 when v(clk1g)=$&half rise=26
meas tran tf1 when v(clk1g)=$&half fall=1 from=$&t1
meas tran tf2 when v(clk1g)=$&half fall=1 from=$&tm
meas tran cmax max v(clk1g) from=20n to=30n
meas tran cmin min v(clk1g) from=20n to=30n

* I AND Q AT THE SERIALIZER PINS
let idiff = v(si_p)-v(si_n)
let qdiff = v(sq_p)-v(sq_n)
meas tran ti1 when idiff=0 rise=170
meas tran ti5 when idiff=0 rise=174
meas tran tif when idiff=0 fall=1 from=$&ti1
meas tran tqr when qdiff=0 rise=1 from=$&ti1
meas tran tqf when qdiff=0 fall=1 from=$&tif
meas tran simax max v(si_p) from=20n to=30n
meas tran simin min v(si_p) from=20n to=30n

* IQDIV OUTPUTS AND HEADROOM
meas tran imax max v(i_p) from=20n to=30n
meas tran imin min v(i_p) from=20n to=30n
let vce1 = v(xiq.track_i)-v(xiq.tail_i_track)
let vce2 = v(xiq.hold_i)-v(xiq.tail_i_hold)
let vce3 = v(xiq.track_q)-v(xiq.tail_q_track)
let vce4 = v(xiq.hold_q)-v(xiq.tail_q_hold)
meas tran vce1min min vce1 from=20n to=30n
meas tran vce2min min vce2 from=20n to=30n
meas tran vce3min min vce3 from=20n to=30n
meas tran vce4min min vce4 from=20n to=30n

* DIVIDER OUTPUTS
meas tran d4max max v(d4_p) from=20n to=30n
meas tran d4min min v(d4_p) from=20n to=30n
meas tran d1max max v(d1_p) from=20n to=30n
meas tran d1min min v(d1_p) from=20n to=30n
meas tran fbr1 when v(fb)=$&half rise=1 from=$&t1
meas tran fbr2 when v(fb)=$&half rise=2 from=$&t1

* SUPPLY CURRENTS
meas tran iiq avg i(viq) from=20n to=30n
meas tran ibufi avg i(vbufi) from=20n to=30n
meas tran ibufq avg i(vbufq) from=20n to=30n
meas tran idiv1 avg i(vdiv1) from=20n to=30n
meas tran idiv2 avg i(vdiv2) from=20n to=30n
meas tran idiv3 avg i(vdiv3) from=20n to=30n
meas tran idivq avg i(vdivq) from=20n to=30n
meas tran ic2c avg i(vc2c) from=20n to=30n
meas tran ic2cd avg i(vc2cd) from=20n to=30n

let timing = t1 gt 0 and tm gt t1 and t2 gt tm and tf1 gt t1 and tf2 gt tm and ti1 gt 0 and ti5 gt ti1 and tif gt ti1 and tqr gt ti1 and tqf gt tif and fbr1 gt t1 and fbr2 gt fbr1
let levels = cmax gt cmin and simin gt 0 and simax gt simin and imin gt 0 and imax gt imin and d4min gt 0 and d4max gt d4min and d1min gt 0 and d1max gt d1min
let headroom = vce1min gt 0 and vce2min gt 0 and vce3min gt 0 and vce4min gt 0
let currents = iiq lt 0 and ibufi lt 0 and ibufq lt 0 and idiv1 lt 0 and idiv2 lt 0 and idiv3 lt 0 and idivq lt 0 and ic2c lt 0 and ic2cd lt 0
if timing and levels and headroom and currents
  let clk_freq = 2/(t2-t1)
  let clk_duty = ((tf1-t1)+(tf2-tm))/(t2-t1)
  let clk_high = cmax
  let clk_low = cmin
  let fb_freq = 1/(fbr2-fbr1)
  let period = (ti5-ti1)/4
  let i_freq = 1/period
  let iq_rise = 360*(tqr-ti1)/period
  let iq_fall = 360*(tqf-tif)/period
  let iq_error = (iq_rise+iq_fall)/2-90
  let swing_pin = simax-simin
  let swing_i = imax-imin
  let swing_div1 = d4max-d4min
  let swing_div3 = d1max-d1min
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
  let idd_iqdiv = -iiq
  let idd_cmlbuf = -ibufi-ibufq
  let idd_cmldiv2 = -idiv1-idiv2-idiv3-idivq
  let idd_cml2cmos = -ic2c
  let idig_cml2cmos = -ic2cd
  let power = -(iiq+ibufi+ibufq+idiv1+idiv2+idiv3+idivq+ic2c)*v(vdda_iq)[0]-ic2cd*v(vdig_c2c)[0]
  print clk_freq clk_duty clk_high clk_low fb_freq i_freq iq_rise iq_fall iq_error swing_pin swing_i swing_div1 swing_div3 vce_min
  print idd_iqdiv idd_cmlbuf idd_cmldiv2 idd_cml2cmos idig_cml2cmos power
else
  echo "error: a measurement failed"
  quit 1
end
.endc
.end
