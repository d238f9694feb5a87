* fll testbench: pfd, dzpump and loop filter, pump charge against the ref to fb offset

.param offset=0

* SUPPLIES
Vdda vdda 0 {vdd}
Vdig vdig 0 {vdig}
Vss vss 0 0

* REF AND FB, 500 MHz from 1.2 V sources with 50 ps edges through 200 ohm, fb shifted by offset
* The lagging input starts one period late, so the pfd settles with the leading input owning the pulse.
Vref sref 0 pulse(0 {vdig} {4n + (offset < 0 ? 2n : 0)} 50p 50p 0.95n 2n)
Rref sref ref 200
Vfb sfb 0 pulse(0 {vdig} {4n + offset + (offset > 0 ? 2n : 0)} 50p 50p 0.95n 2n)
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
* A failed meas keeps its old value, so each one starts from a value the check rejects
set failed = 0

* charge per reference cycle over three cycles in steady state
alterparam offset=-1.9n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_m1900p = q/3
echo "q_m1900p = $&q_m1900p"
set q_m1900p = "$&q_m1900p"

alterparam offset=-1.5n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_m1500p = q/3
echo "q_m1500p = $&q_m1500p"
set q_m1500p = "$&q_m1500p"

alterparam offset=-1n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_m1000p = q/3
echo "q_m1000p = $&q_m1000p"
set q_m1000p = "$&q_m1000p"

alterparam offset=-0.75n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_m750p = q/3
echo "q_m750p = $&q_m750p"
set q_m750p = "$&q_m750p"

alterparam offset=-0.6n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_m600p = q/3
echo "q_m600p = $&q_m600p"
set q_m600p = "$&q_m600p"

alterparam offset=-0.5n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_m500p = q/3
echo "q_m500p = $&q_m500p"
set q_m500p = "$&q_m500p"

alterparam offset=-0.4n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_m400p = q/3
echo "q_m400p = $&q_m400p"
set q_m400p = "$&q_m400p"

alterparam offset=-0.25n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_m250p = q/3
echo "q_m250p = $&q_m250p"
set q_m250p = "$&q_m250p"

alterparam offset=0n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_p0p = q/3
echo "q_p0p = $&q_p0p"
set q_p0p = "$&q_p0p"

alterparam offset=0.25n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_p250p = q/3
echo "q_p250p = $&q_p250p"
set q_p250p = "$&q_p250p"

alterparam offset=0.4n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_p400p = q/3
echo "q_p400p = $&q_p400p"
set q_p400p = "$&q_p400p"

alterparam offset=0.5n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_p500p = q/3
echo "q_p500p = $&q_p500p"
set q_p500p = "$&q_p500p"

alterparam offset=0.6n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_p600p = q/3
echo "q_p600p = $&q_p600p"
set q_p600p = "$&q_p600p"

alterparam offset=0.75n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_p750p = q/3
echo "q_p750p = $&q_p750p"
set q_p750p = "$&q_p750p"

alterparam offset=1n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_p1000p = q/3
echo "q_p1000p = $&q_p1000p"
set q_p1000p = "$&q_p1000p"

alterparam offset=1.5n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_p1500p = q/3
echo "q_p1500p = $&q_p1500p"
set q_p1500p = "$&q_p1500p"

alterparam offset=1.9n
reset
tran 5p 16n 0 10p
let q = 1
meas tran q integ i(Vmeter) from=9.6n to=15.6n
if abs(q) > 1n
  set failed = 1
end
let q_p1900p = q/3
echo "q_p1900p = $&q_p1900p"
set q_p1900p = "$&q_p1900p"

* dead zone: the offsets either side of zero where the charge first exceeds 20 fC
let offsets = vector(17)
let charge = vector(17)
let offsets[0] = -1.9n
let charge[0] = $q_m1900p
let offsets[1] = -1.5n
let charge[1] = $q_m1500p
let offsets[2] = -1n
let charge[2] = $q_m1000p
let offsets[3] = -0.75n
let charge[3] = $q_m750p
let offsets[4] = -0.6n
let charge[4] = $q_m600p
let offsets[5] = -0.5n
let charge[5] = $q_m500p
let offsets[6] = -0.4n
let charge[6] = $q_m400p
let offsets[7] = -0.25n
let charge[7] = $q_m250p
let offsets[8] = 0n
let charge[8] = $q_p0p
let offsets[9] = 0.25n
let charge[9] = $q_p250p
let offsets[10] = 0.4n
let charge[10] = $q_p400p
let offsets[11] = 0.5n
let charge[11] = $q_p500p
let offsets[12] = 0.6n
let charge[12] = $q_p600p
let offsets[13] = 0.75n
let charge[13] = $q_p750p
let offsets[14] = 1n
let charge[14] = $q_p1000p
let offsets[15] = 1.5n
let charge[15] = $q_p1500p
let offsets[16] = 1.9n
let charge[16] = $q_p1900p
let dz_lead = 0
let dz_lag = 0
let k = 9
while k < 17
  if dz_lead = 0
    if charge[k] > 20f
      let dz_lead = offsets[k-1] + (offsets[k] - offsets[k-1])*(20f - charge[k-1])/(charge[k] - charge[k-1])
    end
  end
  let k = k + 1
end
let k = 7
while k >= 0
  if dz_lag = 0
    if charge[k] < -20f
      let dz_lag = -offsets[k+1] + (offsets[k+1] - offsets[k])*(20f + charge[k+1])/(charge[k+1] - charge[k])
    end
  end
  let k = k - 1
end
echo "dz_lead = $&dz_lead"
echo "dz_lag = $&dz_lag"

if $failed
  echo "error: a measurement failed"
  quit 1
end
.endc

.end
