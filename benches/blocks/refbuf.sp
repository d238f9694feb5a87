* refbuf testbench: edges and duty cycle with the real receivers

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vdig vdig 0 {vdig}
Ibias vdda ibias 100u

* REFERENCE SOURCE, 500 MHZ THROUGH 50 OHM
Vref ref_src 0 PULSE(0 {vdig} 0.3n 100p 100p 900p 2n)
Rref ref_src ref_in 50
Vdigbuf vdig_buf 0 {vdig}
Xrefbuf ref_in ref vdig_buf 0 refbuf

* RECEIVERS: SSPD, PFD REF AND FB FLIP-FLOPS, DIV4
Xsspd ref base_p base_n hold_p hold_n pulse ibias vdda vdig 0 sspd
Vbp base_p 0 {vdd-preset_vbdrop}
Vbn base_n 0 {vdd-preset_vbdrop}
Chp hold_p 0 10f
Chn hold_n 0 10f
Xpfd_ref pfd_q pfd_qn ref 0 vdig vdig 0 sg13g2_dfrbp_1
Xpfd_fb fb_q fb_qn ref 0 vdig vdig 0 sg13g2_dfrbp_1
Xdiv4 div_q div_qn ref div_qn vdig vdig 0 sg13g2_dfrbp_1
Croute ref 0 20f

.control
set num_threads=1
option method=trap
tran 1p 8.3n 0 1p

let lo = 0.1 * @vdig[dc]
let hi = 0.9 * @vdig[dc]
let mid = 0.5 * @vdig[dc]
let failures = 0

* EDGES AND DUTY CYCLE IN THE FOURTH PERIOD
let t_rise = -1
let t_fall = -1
let ref_high = -1
let delay_rise = -1
let delay_fall = -1
meas tran t_rise trig v(ref) val=$&lo rise=4 targ v(ref) val=$&hi rise=4
meas tran t_fall trig v(ref) val=$&hi fall=4 targ v(ref) val=$&lo fall=4
meas tran ref_high trig v(ref) val=$&mid rise=4 targ v(ref) val=$&mid fall=4
meas tran delay_rise trig v(ref_src) val=$&mid rise=4 targ v(ref) val=$&mid rise=4
meas tran delay_fall trig v(ref_src) val=$&mid fall=4 targ v(ref) val=$&mid fall=4
if t_rise < 0 or t_fall < 0 or ref_high < 0 or delay_rise < 0 or delay_fall < 0
  let failures = failures + 1
end
let duty = ref_high / 2n

* SUPPLY
let idig = 1
meas tran idig avg i(vdigbuf) from=0.3n to=8.3n
if idig = 1
  let failures = failures + 1
end
let refbuf_power = -idig * @vdig[dc]

echo "rise_10_90 = $&t_rise"
echo "fall_90_10 = $&t_fall"
echo "duty = $&duty"
echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"
echo "vdig_power = $&refbuf_power"
echo "meas_failures = $&failures"
.endc
.end
