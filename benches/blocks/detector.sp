* detector testbench: average pump current against phase, refbuf to lpf

.param tdref=0

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vdig vdig 0 {vdig}
Ibias_sspd vdda ibias_sspd 100u
Ibias_pump vdda ibias_pump 100u

* REFERENCE, FLIP-FLOP CLOCK PINS AND ROUTE LUMPED
Vref ref_src 0 PULSE(0 {vdig} {0.3n+tdref} 100p 100p 900p 2n)
Rref ref_src ref_in 50
Xrefbuf ref_in ref vdig 0 refbuf
Cref ref 0 30f

* TANK BASE NODES, 16 GHZ THROUGH 100 OHM
Vtp tank_p 0 SIN({vdd-preset_vbdrop} {preset_amp} 16G 0 0 0)
Vtn tank_n 0 SIN({vdd-preset_vbdrop} {-preset_amp} 16G 0 0 0)
Rtp tank_p base_p 100
Rtn tank_n base_n 100

* PHASE PATH
Xsspd ref base_p base_n hold_p hold_n pulse ibias_sspd vdda vdig 0 sspd
Xpump hold_p hold_n pulse ss_en pump_out ibias_pump vdda 0 gmpump
Ven ss_en 0 {vdd}
Vmeter pump_out vtune 0
Xlpf vtune 0 lpf
.ic v(vtune)={vdd/2} v(xlpf.mid)={vdd/2}

.control
set num_threads=1
option method=trap

* RESULTS KEPT IN THE CONST PLOT ACROSS ANALYSES
let failures = 0
let npts = 8
let ipump = vector(8)
let k = 0

while const.k < const.npts
  let tdv = const.k * 62.5p / const.npts
  alterparam tdref = $&tdv
  reset
  tran 1p 16.3n 0 1p
  let iavg = -1
  meas tran iavg avg i(vmeter) from=8.3n to=16.3n
  if iavg = -1
    let const.failures = const.failures + 1
  end
  let const.ipump[const.k] = iavg
  let kk = const.k
  echo "ipump_$&kk = $&iavg"
  if const.k = 0
    rusage tranpoints trantime
    let points = length(time)
    echo "time_points = $&points"
  end
  let const.k = const.k + 1
end

* SLOPE AT THE STABLE CROSSING
setplot const
let step_rad = 2 * pi / npts
let kss = 0
let kss_rise = 0
let k = 0
while k < npts
  let next = k + 1
  if next = npts
    let next = 0
  end
  if ipump[k] > 0 and ipump[next] <= 0
    let kss = (ipump[k] - ipump[next]) / step_rad
  end
  if ipump[k] < 0 and ipump[next] >= 0
    let kss_rise = (ipump[next] - ipump[k]) / step_rad
  end
  let k = k + 1
end
if kss = 0
  let failures = failures + 1
end
let ipump_offset = mean(ipump)
let ipump_peak = (vecmax(ipump) - vecmin(ipump)) / 2
echo "kss = $&kss"
echo "kss_rise = $&kss_rise"
echo "ipump_offset = $&ipump_offset"
echo "ipump_peak = $&ipump_peak"
echo "meas_failures = $&failures"
.endc
.end
