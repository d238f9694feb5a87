* gmpump testbench: transconductance, offset, leakage, charge per window and its carry into later cycles

.param hold_cm=0.3 vd_dc=0 vd_step=0 window_low={vdd} en_level={vdd}

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Ibias vdda ibias 100u

* HELD DIFFERENTIAL INPUT
Vd vd_dc 0 {vd_dc}
Vstep vd vd_dc pwl(0 0 2.5n 0 2.51n {vd_step})
Ehp hold_p 0 vol='hold_cm+v(vd)/2'
Ehn hold_n 0 vol='hold_cm-v(vd)/2'

* WINDOW AND ENABLE
Vpulse pulse_src 0 PULSE({window_low} {vdd} 1n 50p 50p 950p 2n)
Rpulse pulse_src pulse 200
Ven ss_en_src 0 {en_level}
Ren ss_en_src ss_en 1k

* OUTPUT HELD BY A SOURCE, LOADED BY THE FILTER CAPACITANCE OF C2
Vvtune vtune 0 {vdd/2}
Xpump hold_p hold_n pulse ss_en vtune ibias vdda 0 gmpump

.control
set num_threads=1
option method=trap

* RESULTS KEPT IN THE CONST PLOT ACROSS ANALYSES
let failures = 0
let gm = vector(3)
let i_zero = vector(3)
let i_off = 0
let leak_disabled = vector(3)
let q_plus = 0
let pump_vdda_ma = 0
let q_minus = 0
let carry = vector(5)
let polarity = 0

* GM AND ZERO-INPUT CURRENT AT 0.5, 1.25 AND 2.0 V
dc Vd -0.05 0.05 0.05 Vvtune 0.5 2.0 0.75
let iv = i(vvtune)
let k = 0
while k < 3
  let const.gm[k] = (iv[3 * k + 2] - iv[3 * k]) / 0.1
  let const.i_zero[k] = iv[3 * k + 1]
  let k = k + 1
end

* WINDOW CLOSED, SS_EN HIGH, 0.1 V HELD
alterparam window_low = 0
alterparam vd_dc = 0.1
reset
op
let const.i_off = i(vvtune)

* DISABLED, SS_EN LOW
alterparam en_level = 0
reset
dc Vvtune 0.5 2.0 0.75
let iv = i(vvtune)
let const.leak_disabled[0] = iv[0]
let const.leak_disabled[1] = iv[1]
let const.leak_disabled[2] = iv[2]

* CHARGE PER WINDOW, 1 NS WINDOW EVERY 2 NS
alterparam en_level = {vdd}
alterparam vd_dc = 0.1
reset
tran 2p 12n 0 2p
let q = -1
meas tran q integ i(vvtune) from=8n to=12n
if q = -1
  let const.failures = const.failures + 1
end
let const.q_plus = q / 2
alterparam vd_dc = -0.1
reset
tran 2p 12n 0 2p
let q = -1
meas tran q integ i(vvtune) from=8n to=12n
if q = -1
  let const.failures = const.failures + 1
end
let const.q_minus = q / 2
let idda = 1
meas tran idda avg i(vdda) from=8n to=12n
if idda = 1
  let const.failures = const.failures + 1
end
let const.pump_vdda_ma = -idda * 1e3

* CARRY FROM ONE WINDOW INTO THE NEXT
* The held difference steps by +-0.1 V between windows, and the charge of the five cycles that follow
* settles geometrically. The ratio is read from the last three, as the model bench reads it, and is zero
* once the last step is under 0.1 % of the charge.
alterparam vd_dc = 0
foreach step 0.1 -0.1
  alterparam vd_step = $step
  reset
  tran 2p 13n 0 2p
  let cycle = 0
  while cycle < 5
    let from = 2.5n + 2n * cycle
    let to = from + 2n
    let qc = 1
    meas tran qc integ i(vvtune) from=$&from to=$&to
    if qc = 1
      let const.failures = const.failures + 1
    end
    if const.polarity = 0
      let const.carry[cycle] = qc
    else
      let const.carry[cycle] = const.carry[cycle] - qc
    end
    let cycle = cycle + 1
  end
  let const.polarity = 1
end

setplot const
let gm_0v5 = gm[0]
let gm_1v25 = gm[1]
let gm_2v0 = gm[2]
let i_zero_0v5 = i_zero[0]
let i_zero_1v25 = i_zero[1]
let i_zero_2v0 = i_zero[2]
let leak_0v5 = leak_disabled[0]
let leak_2v0 = leak_disabled[2]
let q_signal = (q_plus - q_minus) / 2
let tau_eff = q_signal / (gm_1v25 * 0.1)
echo "gm_0v5 = $&gm_0v5"
echo "gm_1v25 = $&gm_1v25"
echo "gm_2v0 = $&gm_2v0"
echo "i_zero_0v5 = $&i_zero_0v5"
echo "i_zero_1v25 = $&i_zero_1v25"
echo "i_zero_2v0 = $&i_zero_2v0"
echo "i_window_closed = $&i_off"
echo "leak_disabled_0v5 = $&leak_0v5"
echo "leak_disabled_2v0 = $&leak_2v0"
echo "q_plus_0v1 = $&q_plus"
echo "q_minus_0v1 = $&q_minus"
echo "q_signal = $&q_signal"
echo "tau_eff = $&tau_eff"
echo "pump_vdda_ma = $&pump_vdda_ma"
let q_cycle_1 = carry[0] / 2
let q_cycle_5 = carry[4] / 2
let carry_ratio = 0
if abs(carry[4] - carry[3]) > 1e-3 * abs(carry[4])
  let carry_ratio = (carry[4] - carry[3]) / (carry[3] - carry[2])
end
echo "q_cycle_1 = $&q_cycle_1"
echo "q_cycle_5 = $&q_cycle_5"
echo "carry_ratio = $&carry_ratio"
echo "meas_failures = $&failures"
.endc
.end
