* fll testbench: pfd, dzpump and loop filter, pump charge against the ref to fb offset

.param offset=0 fb_period=2n

* SUPPLIES
Vdda vdda 0 {vdd}
Vdig vdig 0 {vdig}
Vss vss 0 0

* REF AND FB, 500 MHz from 1.2 V sources with 50 ps edges through 200 ohm, fb shifted by offset
* The lagging input starts one period late, so the pfd settles with the leading input owning the pulse.
Vref sref 0 pulse(0 {vdig} {4n + (offset < 0 ? 2n : 0)} 50p 50p 0.95n 2n)
Rref sref ref 200
Vfb sfb 0 pulse(0 {vdig} {4n + offset + (offset > 0 ? 2n : 0)} 50p 50p {fb_period/2 - 50p} {fb_period})
Rfb sfb fb 200

* FREQUENCY DETECTOR AND PUMP
Ib vdda ibias 100u
Xpfd ref fb up dn vdig vss pfd
Xpump up dn vdda 0 pump ibias vdda vdig vss dzpump

* LOOP FILTER, pump current read by a 0 V ammeter
Vmeter pump vtune 0
Xlpf vtune vss lpf
.ic v(vtune)={vdd/2} v(xlpf.mid)={vdd/2}

.control
set num_threads=1
set failed = 0

* OFFSET SWEEP
* Four cycles after four of settling are read one by one, so a pfd that changes state every
* other cycle shows as a spread. A failed meas keeps its old value, so each starts from a value
* the check rejects.
let count = 25
let offsets = vector(count)
let charge = vector(count)
let lowest = vector(count)
let highest = vector(count)
let k = 0
foreach label m1800p m1650p m1500p m1350p m1200p m1050p m900p m750p m600p m450p m300p m150p p0p p150p p300p p450p p600p p750p p900p p1050p p1200p p1350p p1500p p1650p p1800p
  let offsets[k] = -1.8n + 0.15n*k
  let value = offsets[k]
  alterparam offset = $&value
  reset
  tran 5p 20n 0 5p
  let cycles = vector(4)
  let cycle = 0
  while cycle < 4
    let t0 = 12n + 2n*cycle
    let t1 = t0 + 2n
    let q = 1
    meas tran q integ i(Vmeter) from=$&t0 to=$&t1
    if abs(q) > 1n
      set failed = 1
    end
    let cycles[cycle] = q
    let cycle = cycle + 1
  end
  let charge[k] = mean(cycles)
  let lowest[k] = minimum(cycles)
  let highest[k] = maximum(cycles)
  let qf = charge[k]/1f
  let sf = (highest[k] - lowest[k])/1f
  echo "q_$label = $&qf fC, spread $&sf fC"
  destroy all
  let k = k + 1
end

* FREQUENCY ERROR
* fb runs about 5 % slow, then 5 % fast, and the charge per reference cycle is read over two beats
let fb_periods = vector(2)
let fb_periods[0] = 2.1n
let fb_periods[1] = 1.9n
let beat_charge = vector(2)
alterparam offset = 0
let k = 0
while k < 2
  let value = fb_periods[k]
  alterparam fb_period = $&value
  reset
  let window = 2*value*2n/abs(value - 2n)
  let t1 = 10n + window
  tran 5p $&t1 0 5p
  let q = 1
  meas tran q integ i(Vmeter) from=10n to=$&t1
  if abs(q) > 1n
    set failed = 1
  end
  let beat_charge[k] = q*2n/window
  destroy all
  let k = k + 1
end
let fb_slow_fc = beat_charge[0]/1f
let fb_fast_fc = beat_charge[1]/1f
echo "fb_slow_fc = $&fb_slow_fc"
echo "fb_fast_fc = $&fb_fast_fc"

* INPUT CHECK
let complete = 0
let complete = length(charge) = count
if complete = 0
  set failed = 1
end
if maximum(abs(charge)) > 1n
  set failed = 1
end
let complete = 0
let complete = length(lowest) = count
let complete = complete * (length(highest) = count)
if complete = 0
  set failed = 1
end

* SIGN ERROR
* The largest mean charge against the sign of the offset and the offset where it falls, then the
* same for single cycles
let sign_error = 0
let sign_error_at = 0
let cycle_sign_error = 0
let k = 0
while k < count
  let wrong = 0
  let wrong_cycle = 0
  if offsets[k] > 1p
    let wrong = -charge[k]
    let wrong_cycle = -lowest[k]
  end
  if offsets[k] < -1p
    let wrong = charge[k]
    let wrong_cycle = highest[k]
  end
  if wrong > sign_error
    let sign_error = wrong
    let sign_error_at = offsets[k]
  end
  if wrong_cycle > cycle_sign_error
    let cycle_sign_error = wrong_cycle
  end
  let k = k + 1
end

* DEAD ZONE AND REACH
* Dead zone is the offset where the charge first passes 20 fC. Reach is the last offset before the
* charge falls back under 20 fC or stops growing.
let middle = (count - 1)/2
let dz_lead = 0
let dz_lag = 0
let reach_lead = 0
let reach_lag = 0
let k = middle + 1
while k < count
  if dz_lead = 0
    if charge[k] > 20f
      let dz_lead = offsets[k-1] + (offsets[k] - offsets[k-1])*(20f - charge[k-1])/(charge[k] - charge[k-1])
      let reach_lead = offsets[k]
    end
  else
    if reach_lead = offsets[k-1]
      if charge[k] > charge[k-1]
        let reach_lead = offsets[k]
      end
    end
  end
  let k = k + 1
end
let k = middle - 1
while k >= 0
  if dz_lag = 0
    if charge[k] < -20f
      let dz_lag = -offsets[k+1] + (offsets[k+1] - offsets[k])*(20f + charge[k+1])/(charge[k+1] - charge[k])
      let reach_lag = -offsets[k]
    end
  else
    if reach_lag = -offsets[k+1]
      if charge[k] < charge[k+1]
        let reach_lag = -offsets[k]
      end
    end
  end
  let k = k - 1
end

let sign_error_fc = sign_error/1f
let sign_error_at_ns = sign_error_at/1n
let dz_lead_ps = dz_lead/1p
let dz_lag_ps = dz_lag/1p
let reach_lead_ns = reach_lead/1n
let reach_lag_ns = reach_lag/1n
let worst_spread_fc = maximum(highest - lowest)/1f
let cycle_sign_error_fc = cycle_sign_error/1f
echo "sign_error_fc = $&sign_error_fc"
echo "sign_error_at_ns = $&sign_error_at_ns"
echo "cycle_sign_error_fc = $&cycle_sign_error_fc"
echo "dz_lead_ps = $&dz_lead_ps"
echo "dz_lag_ps = $&dz_lag_ps"
echo "reach_lead_ns = $&reach_lead_ns"
echo "reach_lag_ns = $&reach_lag_ns"
echo "worst_spread_fc = $&worst_spread_fc"

if $failed
  echo "error: a measurement failed"
  quit 1
end
.endc

.end
