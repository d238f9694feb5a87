* Output path at 16 GHz from the tank's base nodes: iqdiv, both buffers and the serializer's clock pins, I/Q phase error there

* SUPPLIES
vdda vdda 0 {vdd}
vssx vss 0 0

* VCO BASE NODES, 100 OHM SOURCE AT VB
vclkp src_p 0 sin({vdd-preset_vbdrop} {preset_amp} 16g 0 0 0)
vclkn src_n 0 sin({vdd-preset_vbdrop} {preset_amp} 16g 0 0 180)
rclkp src_p base_p 100
rclkn src_n base_n 100

* BIAS
ibiq vdda ib_iqdiv 100u
ibbufi vdda ib_bufi 100u
ibbufq vdda ib_bufq 100u
ibdiv1 vdda ib_div1 100u
ibdiv2 vdda ib_div2 100u
ibdivq vdda ib_divq 100u

* QUADRATURE AND OUTPUT BUFFERS
xiq base_p base_n iq_ip iq_in iq_qp iq_qn ib_iqdiv vdda vss iqdiv
xbufi iq_ip iq_in i_p i_n ib_bufi vdda vss cmlbuf
xbufq iq_qp iq_qn q_p q_n ib_bufq vdda vss cmlbuf

* FEEDBACK DIVIDER AND ITS DUMMY
* The first feedback stage keeps its own load, the second, as in txpll; the dummy's outputs stay open.
xdiv1 iq_ip iq_in div1_p div1_n ib_div1 vdda vss cmldiv2
xdiv2 div1_p div1_n div2_p div2_n ib_div2 vdda vss cmldiv2
xdivq iq_qp iq_qn dummy_p dummy_n ib_divq vdda vss cmldiv2

* WIRE LOADS BETWEEN BLOCKS, AS IN SPICE/WIRES.SP
xw_iq_ip iq_ip vss cparasitic c=4f
xw_iq_in iq_in vss cparasitic c=4f
xw_iq_qp iq_qp vss cparasitic c=4f
xw_iq_qn iq_qn vss cparasitic c=4f

* SERIALIZER CLOCK PINS, 50 FF BEHIND A 200 UM WIRE PI
xwi1p i_p vss cparasitic c=10f
xwi1n i_n vss cparasitic c=10f
rwip i_p ser_ip 20
rwin i_n ser_in 20
xwi2p ser_ip vss cparasitic c=60f
xwi2n ser_in vss cparasitic c=60f
xwq1p q_p vss cparasitic c=10f
xwq1n q_n vss cparasitic c=10f
rwqp q_p ser_qp 20
rwqn q_n ser_qn 20
xwq2p ser_qp vss cparasitic c=60f
xwq2n ser_qn vss cparasitic c=60f

.control
set num_threads=1

* SETTLED CYCLES
* Cycles are counted on the rising crossings of I after 16 clock cycles of start-up, not from time zero:
* at slow the outputs leave a balanced operating point and cross zero several times before they toggle.
let settle_cycles = 16
let cycles = 8
let settle = settle_cycles/16e9
let stop = (settle_cycles+2*cycles+4)/16e9
tran 0.5p $&stop 0 0.5p
let idiff = v(ser_ip)-v(ser_in)
let qdiff = v(ser_qp)-v(ser_qn)
let rise_sum = 0
let fall_sum = 0
let duty_i_sum = 0
let duty_q_sum = 0
let k = 0
while k < cycles
  let edge = k+1
  let next = edge+1

  * A failed meas keeps its old value, so each starts from one the check rejects
  let ti_rise = -1
  let ti_next = -1
  let ti_fall = -1
  let tq_rise = -1
  let tq_fall = -1
  meas tran ti_rise when idiff=0 rise=$&edge from=$&settle
  meas tran ti_next when idiff=0 rise=$&next from=$&settle
  meas tran ti_fall when idiff=0 fall=1 from=$&ti_rise
  meas tran tq_rise when qdiff=0 rise=1 from=$&ti_rise
  meas tran tq_fall when qdiff=0 fall=1 from=$&ti_fall
  if ti_rise > 0 and ti_next > ti_rise and ti_fall > ti_rise and tq_rise > ti_rise and tq_fall > ti_fall
    let period = ti_next-ti_rise
    let rise_sum = rise_sum+360*(tq_rise-ti_rise)/period-90
    let fall_sum = fall_sum+360*(tq_fall-ti_fall)/period-90
    let duty_i_sum = duty_i_sum+100*(ti_fall-ti_rise)/period-50
    let duty_q_sum = duty_q_sum+100*(tq_fall-tq_rise)/period-50
  else
    echo "error: a crossing of cycle $&edge was not found"
    quit 1
  end
  let k = k+1
end

* PHASE ERROR
let first_rise = -1
let last_rise = -1
let last = cycles+1
meas tran first_rise when idiff=0 rise=1 from=$&settle
meas tran last_rise when idiff=0 rise=$&last from=$&settle
if first_rise > 0 and last_rise > first_rise
  let freq_ghz = cycles/(last_rise-first_rise)/1e9
else
  echo "error: the output period was not found"
  quit 1
end
* The quadrature error is the phase of Q's fundamental against I's, the mean of the rising and falling
* edge errors. Their difference is the duty-cycle error of I and Q, printed apart.
let rise_error_deg = rise_sum/cycles
let fall_error_deg = fall_sum/cycles
let phase_error_deg = abs((rise_error_deg+fall_error_deg)/2)
let duty_i_error_pct = duty_i_sum/cycles
let duty_q_error_pct = duty_q_sum/cycles
print freq_ghz rise_error_deg fall_error_deg phase_error_deg duty_i_error_pct duty_q_error_pct
.endc
.end
