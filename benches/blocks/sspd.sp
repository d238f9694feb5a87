* sspd testbench: held differential voltage against the reference delay

.param tdref=0 amp={preset_amp}

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vdda_pump vdda_pump 0 {vdd}
Vdig vdig 0 {vdig}
Vdig_buf vdig_buf 0 {vdig}
Ibias vdda ibias 100u
Ibias_pump vdda_pump ibias_pump 100u

* REFERENCE THROUGH REFBUF, FLIP-FLOP CLOCK PINS AND ROUTE LUMPED
Vref ref_src 0 PULSE(0 {vdig} {0.3n+tdref} 100p 100p 900p 2n)
Rref ref_src ref_in 50
Xrefbuf ref_in ref vdig_buf 0 refbuf
Cref ref 0 30f

* TANK BASE NODES, 16 GHZ THROUGH 100 OHM
Vtp tank_p 0 DC {vdd-preset_vbdrop} AC 0.5 SIN({vdd-preset_vbdrop} {amp} 16G 0 0 0)
Vtn tank_n 0 DC {vdd-preset_vbdrop} AC 0.5 180 SIN({vdd-preset_vbdrop} {-amp} 16G 0 0 0)
Rtp tank_p base_p 100
Rtn tank_n base_n 100

* DETECTOR WITH ITS PUMP AS LOAD
Xsspd ref base_p base_n hold_p hold_n pulse ibias vdda vdig 0 sspd
Xpump hold_p hold_n pulse ss_en vtune ibias_pump vdda_pump 0 gmpump
Ven ss_en 0 {vdd}
Vvtune vtune 0 {vdd/2}

.control
set num_threads=1
option method=trap

* RESULTS KEPT IN THE CONST PLOT ACROSS ANALYSES
let failures = 0
let npts = 16
let held = vector(16)
let k = 0
let track_16g = -1
let track_f3db = -1
let track_ratio = -1
let kick_cm_pp = -1
let kick_dm_pp = -1
let window = -1
let pulse_delay = -1
let sample_delay = -1
let sspd_vdda_ma = 0
let sspd_vdig_ma = 0

* TRACKING BANDWIDTH, REF LOW
ac dec 40 1G 100G
let hold_diff = mag(v(hold_p) - v(hold_n))
let base_diff = mag(v(base_p) - v(base_n))
let track_gain = hold_diff / base_diff
let track_16g = -1
let track_f3db = -1
meas ac track_16g find track_gain at=16e9
let track_dc = -1
meas ac track_dc find track_gain at=1e9
if track_dc < 0
  let const.failures = const.failures + 1
end
let track_half = track_dc * 0.7071
meas ac track_f3db when track_gain=$&track_half fall=1
if track_16g < 0 or track_f3db < 0
  let const.failures = const.failures + 1
end
let const.track_16g = track_16g
let const.track_f3db = track_f3db

* DELAY SWEEP OVER ONE VCO PERIOD
while const.k < const.npts
  let tdv = const.k * 62.5p / const.npts
  alterparam tdref = $&tdv
  reset
  tran 1p 4.85n 0 1p
  let hd = v(hold_p) - v(hold_n)
  let vh = -1e3
  meas tran vh find hd at=4.8n
  if vh < -1e2
    let const.failures = const.failures + 1
  end
  let const.held[const.k] = vh
  let kk = const.k
  echo "held_$&kk = $&vh"
  * The track window opens after the slow corner releases the hold and closes
  * before the fast corner samples.
  if const.k = 0
    let swing = v(base_p) - v(base_n)
    let track_pp_hold = -1
    let track_pp_base = -1
    meas tran track_pp_hold pp hd from=4.32n to=4.48n
    meas tran track_pp_base pp swing from=4.32n to=4.48n
    if track_pp_hold < 0 or track_pp_base <= 0
      let const.failures = const.failures + 1
    end
    let const.track_ratio = track_pp_hold / track_pp_base
  end
  let const.k = const.k + 1
end

* KICKBACK AND PUMP WINDOW, NO TANK SIGNAL
alterparam tdref = 0
alterparam amp = 0
reset
tran 1p 12.3n 0 1p
let cm = (v(base_p) + v(base_n)) / 2
let dm = v(base_p) - v(base_n)
meas tran kick_cm_pp pp cm from=8.3n to=12.3n
meas tran kick_dm_pp pp dm from=8.3n to=12.3n
let mid = 0.5 * @vdig[dc]
let pmid = 0.5 * @vdda[dc]
let window = -1
let pulse_delay = -1
let sample_delay = -1
meas tran window trig v(pulse) val=$&pmid rise=1 td=10.2n targ v(pulse) val=$&pmid fall=1 td=10.2n
meas tran pulse_delay trig v(ref) val=$&mid rise=1 td=10.2n targ v(pulse) val=$&pmid rise=1 td=10.2n
meas tran sample_delay trig v(ref) val=$&mid rise=1 td=10.2n targ v(xsspd.trk) val=$&mid fall=1 td=10.2n
if window < 0 or pulse_delay < 0 or sample_delay < 0
  let const.failures = const.failures + 1
end
let idda = 1
let idig = 1
meas tran idda avg i(vdda) from=8.3n to=12.3n
meas tran idig avg i(vdig) from=8.3n to=12.3n
if idda = 1 or idig = 1
  let const.failures = const.failures + 1
end
let const.kick_cm_pp = kick_cm_pp
let const.kick_dm_pp = kick_dm_pp
let const.window = window
let const.pulse_delay = pulse_delay
let const.sample_delay = sample_delay
let const.sspd_vdda_ma = -idda * 1e3
let const.sspd_vdig_ma = -idig * 1e3

* SLOPE AT THE ZERO CROSSINGS
setplot const
let step_rad = 2 * pi / npts
let as_fall = 0
let as_rise = 0
let cross_fall = -1
let k = 0
while k < npts
  let next = k + 1
  if next = npts
    let next = 0
  end
  if held[k] > 0 and held[next] <= 0
    let as_fall = (held[k] - held[next]) / step_rad
    let cross_fall = (k + held[k] / (held[k] - held[next])) * 62.5p / npts
  end
  if held[k] < 0 and held[next] >= 0
    let as_rise = (held[next] - held[k]) / step_rad
  end
  let k = k + 1
end
if as_fall = 0 or as_rise = 0
  let failures = failures + 1
end
let held_offset = mean(held)
let held_pp = vecmax(held) - vecmin(held)

echo "as_fall = $&as_fall"
echo "as_rise = $&as_rise"
echo "cross_fall = $&cross_fall"
echo "held_offset = $&held_offset"
echo "held_pp = $&held_pp"
echo "track_ratio = $&track_ratio"
echo "track_16g = $&track_16g"
echo "track_f3db = $&track_f3db"
echo "kick_cm_pp = $&kick_cm_pp"
echo "kick_dm_pp = $&kick_dm_pp"
echo "window = $&window"
echo "pulse_delay = $&pulse_delay"
echo "sample_delay = $&sample_delay"
echo "sspd_vdda_ma = $&sspd_vdda_ma"
echo "sspd_vdig_ma = $&sspd_vdig_ma"
echo "meas_failures = $&failures"
.endc
.end
