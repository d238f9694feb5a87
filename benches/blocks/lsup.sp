* lsup testbench: static level shifter, delays and leakage

* SUPPLIES
Vdda vdda 0 {vdd}
Vdig vdig 0 {vdig}

* CONTROL INPUT WITH LOGIC EDGES
Vin in_src 0 PULSE(0 {vdig} 1n 100p 100p 9.9n 20n)
Rin in_src in 500
Xlsup in out vdig vdda 0 lsup
Cload out 0 10f

.control
set num_threads=1
option method=trap
tran 5p 40n 0 5p

let supply_high = @vdda[dc]
let logic_mid = @vdig[dc] / 2
let out_mid = supply_high / 2
let failures = 0

* LEVELS AND DELAYS
let out_high = -1
let out_low = -1
meas tran out_high find v(out) at=10n
meas tran out_low find v(out) at=20n
if out_high = -1 or out_low = -1
  let failures = failures + 1
end
let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig v(in) val=$&logic_mid rise=2 targ v(out) val=$&out_mid rise=2
meas tran delay_fall trig v(in) val=$&logic_mid fall=2 targ v(out) val=$&out_mid fall=2
if delay_rise < 0
  let failures = failures + 1
end
if delay_fall < 0
  let failures = failures + 1
end

* STATIC CURRENT IN BOTH STATES
let idd_high = 1
let idd_low = 1
meas tran idd_high avg i(vdda) from=30n to=31n
meas tran idd_low avg i(vdda) from=39n to=40n
if idd_high = 1 or idd_low = 1
  let failures = failures + 1
end
let leak_high = abs(idd_high)
let leak_low = abs(idd_low)

let level_ok = 0
if out_high > 0.95 * supply_high
  if out_low < 0.05 * supply_high
    let level_ok = 1
  end
end
echo "out_high = $&out_high"
echo "out_low = $&out_low"
echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"
echo "leak_high = $&leak_high"
echo "leak_low = $&leak_low"
echo "level_ok = $&level_ok"
echo "meas_failures = $&failures"
.endc
.end
