* peakdet testbench: trip amplitude, settling after a step across it, base-node load and supply current

* SUPPLIES AND BIAS
* The bias block gives vb and ib_pk at the corner. vb carries the base currents of the oscillator and
* iqdiv pairs and the oscillator's decoupling, as in the bias testbench.
Vdda vdda 0 {vdd}
Vdda_pk vdda_pk 0 {vdd}
Vdig vdig 0 {vdig}
Ven bias_en 0 {vdd}
Xbias bias_en vb o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 ib_pk vdda 0 bias
Iload vb 0 20u
Cvb vb 0 1p
Vib ib_pk ibias 0

* BASE NODES, 16 GHZ ON VB THROUGH 100 OHM
* env sets the amplitude a side and ripple a fraction of it at the reference rate. The control section
* alters both between stops of one transient, so every phase starts from the state the last one left.
Venv env 0 DC 0
Vripple ripple 0 DC 0
Bsp sp vb V = v(env) * (1 + v(ripple) * sin(2 * pi * 500e6 * time)) * sin(2 * pi * 16e9 * time)
Bsn sn vb V = -v(env) * (1 + v(ripple) * sin(2 * pi * 500e6 * time)) * sin(2 * pi * 16e9 * time)
Vacp sp tank_p DC 0 AC 0.5
Vacn sn tank_n DC 0 AC 0.5 180
Rsp tank_p base_p 100
Rsn tank_n base_n 100

* DEVICE UNDER TEST
Xpk base_p base_n amp_high ibias vdda_pk vdig 0 peakdet
Cout amp_high 0 5f

.control
set num_threads=1
option method=trap

* RESULTS KEPT IN THE CONST PLOT
let failures = 0
let mid = 0.5 * @vdig[dc]
let cin_ff = -1
let rin_kohm = -1
let lo = 0.135
let hi = 0.175
let try = 0
let pass = 0
let tnext = 0
let trip_src = -1
let trip_v = -1
let vdda_ua = -1
let vdig_ua = -1
let ibias_ua = -1
let base_na = 0
let power_mw = -1
let rise_ns = -1
let fall_ns = -1
let chatter_edges = -1
let side = 0

* INPUT LOAD, SMALL SIGNAL AT 16 GHZ
ac lin 1 16G 16G
let yin = i(vacp) / v(base_p)
let const.cin_ff = imag(yin) / (2 * pi * 16e9) * 1e15
let const.rin_kohm = 1 / real(yin) / 1e3
setplot const

* TRIP BY BISECTION
* Each pass drops to 0.8 of the amplitude under test for 8 ns and then holds it for 20 ns, so every
* decision is taken rising from below, as the sequencer takes it after a trim step. The run starts with
* 20 ns at the lower bound so the first pass does not start from rest.
let try = (lo + hi) / 2
alter venv dc = $&lo
let tnext = 20n
stop when time = $&tnext
tran 1.25p 420n 0 1.25p
while const.pass < 8
  let try = const.try
  alter venv dc = $&try
  let const.tnext = const.tnext + 20n
  let tnext = const.tnext
  stop when time = $&tnext
  resume
  if const.pass < 7
    let n = length(time)
    let out = v(amp_high)[n - 1]
    let tnow = time[n - 1]
    echo "pass $&const.pass at $&const.try: $&out at $&tnow"
    if out > const.mid
      let const.hi = const.try
    else
      let const.lo = const.try
    end
    let const.try = (const.lo + const.hi) / 2
    let below = const.try * 0.8
    alter venv dc = $&below
    let const.tnext = const.tnext + 8n
    let tnext = const.tnext
    stop when time = $&tnext
    resume
  end
  let const.pass = const.pass + 1
end

* BASE AMPLITUDE, SUPPLY AND BASE CURRENT AT THE TRIP
* The eighth pass holds the midpoint of the final interval.
let const.trip_src = const.try
let t0 = const.tnext - 4n
let t1 = const.tnext
let diff = v(base_p) - v(base_n)
let app = -1
let idda = 1
let idig = 1
let ibase = 1
let ib = 1
meas tran app pp diff from=$&t0 to=$&t1
meas tran idda avg i(vdda_pk) from=$&t0 to=$&t1
meas tran idig avg i(vdig) from=$&t0 to=$&t1
meas tran ibase avg i(vacp) from=$&t0 to=$&t1
meas tran ib avg i(vib) from=$&t0 to=$&t1
if app < 0 or idda = 1 or idig = 1 or ibase = 1 or ib = 1
  let const.failures = const.failures + 1
end
let const.trip_v = app / 4
let const.vdda_ua = -idda * 1e6
let const.vdig_ua = -idig * 1e6
let const.ibias_ua = ib * 1e6
let const.base_na = ibase * 1e9
let const.power_mw = ((-idda + ib) * @vdda[dc] - idig * @vdig[dc]) * 1e3

* STEP ACROSS THE TRIP, ONE DAC UNIT EITHER SIDE
* 40 ns below, 45 ns above, 45 ns below.
let level = const.trip_src * 0.95
alter venv dc = $&level
let tstep = const.tnext + 40n
stop when time = $&tstep
resume
let level = const.trip_src * 1.05
alter venv dc = $&level
let tback = tstep + 45n
stop when time = $&tback
resume
let level = const.trip_src * 0.95
alter venv dc = $&level
let tend = tback + 45n
stop when time = $&tend
resume
let t0 = tstep - 2n
let before = -1
let rise = -1
let fall = -1
meas tran before avg v(amp_high) from=$&t0 to=$&tstep
meas tran rise when v(amp_high)=$&const.mid rise=last from=$&tstep to=$&tback
meas tran fall when v(amp_high)=$&const.mid fall=last from=$&tback to=$&tend
if before < 0 or before > const.mid or rise < 0 or fall < 0
  let const.failures = const.failures + 1
end
let const.rise_ns = (rise - tstep) * 1e9
let const.fall_ns = (fall - tback) * 1e9

* CHATTER, 2 % EITHER SIDE OF THE TRIP WITH A 1 % RIPPLE AT THE REFERENCE RATE
* Each side runs 20 ns, and edges of amp_high are counted over its last 12 ns.
let const.chatter_edges = 0
alter vripple dc = 0.01
let tside = tend
while const.side < 2
  let level = const.trip_src * (1.02 - 0.04 * const.side)
  alter venv dc = $&level
  let tcount = tside + 8n
  let tside = tside + 20n
  stop when time = $&tside
  resume
  let logic = v(amp_high) > const.mid
  let n = length(logic)
  let toggled = abs(logic[1,n-1] - logic[0,n-2])
  let late = time[1,n-1] > tcount
  let edges = mean(toggled * late) * length(toggled)
  let const.chatter_edges = const.chatter_edges + edges
  let const.side = const.side + 1
end
setplot const

echo "trip_v = $&trip_v"
echo "trip_source_v = $&trip_src"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
let chatter_edges = floor(chatter_edges + 0.5)
echo "chatter_edges = $&chatter_edges"
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
echo "base_na = $&base_na"
echo "vdda_ua = $&vdda_ua"
echo "vdig_ua = $&vdig_ua"
echo "ibias_ua = $&ibias_ua"
echo "power_mw = $&power_mw"
echo "meas_failures = $&failures"
.endc
.end
