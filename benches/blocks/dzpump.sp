* dzpump testbench: pump currents, dead zone, hold divider and off leakage

* SUPPLIES
Vdda vdda 0 {vdd}
Vdig vdig 0 {vdig}
Vhda vhda 0 {vdd}
Vss vss 0 0

* PUMP UNDER TEST, vtune forced to vdda/2 so that its current gives the charge
Ib1 vdda ibias1 100u
Ven en 0 {vdd}
Vt vt 0 {vdd/2}
Xpump up dn en 0 vt ibias1 vdda vdig vss dzpump

* PFD-LIKE PAIRS, the leading input 0.2 to 1.5 ns longer than a 0.5 ns reset pulse, one pair every 5 ns
* UP leads first, then DN. 50 ps edges through the pfd output resistance.
Vup sup 0 dc 0 pwl(
+ 0 0 6.275n 0 6.325n {vdig} 6.975n {vdig} 7.025n 0 11.075n 0 11.125n {vdig} 11.975n {vdig}
+ 12.025n 0 16.025n 0 16.075n {vdig} 16.975n {vdig} 17.025n 0 20.975n 0 21.025n {vdig}
+ 21.975n {vdig} 22.025n 0 25.925n 0 25.975n {vdig} 26.975n {vdig} 27.025n 0 30.875n 0
+ 30.925n {vdig} 31.975n {vdig} 32.025n 0 35.825n 0 35.875n {vdig} 36.975n {vdig} 37.025n 0
+ 40.775n 0 40.825n {vdig} 41.975n {vdig} 42.025n 0 45.675n 0 45.725n {vdig} 46.975n {vdig}
+ 47.025n 0 50.475n 0 50.525n {vdig} 51.975n {vdig} 52.025n 0 54.975n 0 55.025n {vdig}
+ 56.975n {vdig} 57.025n 0 61.475n 0 61.525n {vdig} 61.975n {vdig} 62.025n 0 66.475n 0
+ 66.525n {vdig} 66.975n {vdig} 67.025n 0 71.475n 0 71.525n {vdig} 71.975n {vdig} 72.025n 0
+ 76.475n 0 76.525n {vdig} 76.975n {vdig} 77.025n 0 81.475n 0 81.525n {vdig} 81.975n {vdig}
+ 82.025n 0 86.475n 0 86.525n {vdig} 86.975n {vdig} 87.025n 0 91.475n 0 91.525n {vdig}
+ 91.975n {vdig} 92.025n 0 96.475n 0 96.525n {vdig} 96.975n {vdig} 97.025n 0 101.475n 0
+ 101.525n {vdig} 101.975n {vdig} 102.025n 0 106.475n 0 106.525n {vdig} 106.975n {vdig}
+ 107.025n 0 111.475n 0 111.525n {vdig} 111.975n {vdig} 112.025n 0)
Rup sup up 200
Vdn sdn 0 dc 0 pwl(
+ 0 0 6.475n 0 6.525n {vdig} 6.975n {vdig} 7.025n 0 11.475n 0 11.525n {vdig} 11.975n {vdig}
+ 12.025n 0 16.475n 0 16.525n {vdig} 16.975n {vdig} 17.025n 0 21.475n 0 21.525n {vdig}
+ 21.975n {vdig} 22.025n 0 26.475n 0 26.525n {vdig} 26.975n {vdig} 27.025n 0 31.475n 0
+ 31.525n {vdig} 31.975n {vdig} 32.025n 0 36.475n 0 36.525n {vdig} 36.975n {vdig} 37.025n 0
+ 41.475n 0 41.525n {vdig} 41.975n {vdig} 42.025n 0 46.475n 0 46.525n {vdig} 46.975n {vdig}
+ 47.025n 0 51.475n 0 51.525n {vdig} 51.975n {vdig} 52.025n 0 56.475n 0 56.525n {vdig}
+ 56.975n {vdig} 57.025n 0 61.275n 0 61.325n {vdig} 61.975n {vdig} 62.025n 0 66.075n 0
+ 66.125n {vdig} 66.975n {vdig} 67.025n 0 71.025n 0 71.075n {vdig} 71.975n {vdig} 72.025n 0
+ 75.975n 0 76.025n {vdig} 76.975n {vdig} 77.025n 0 80.925n 0 80.975n {vdig} 81.975n {vdig}
+ 82.025n 0 85.875n 0 85.925n {vdig} 86.975n {vdig} 87.025n 0 90.825n 0 90.875n {vdig}
+ 91.975n {vdig} 92.025n 0 95.775n 0 95.825n {vdig} 96.975n {vdig} 97.025n 0 100.675n 0
+ 100.725n {vdig} 101.975n {vdig} 102.025n 0 105.475n 0 105.525n {vdig} 106.975n {vdig}
+ 107.025n 0 109.975n 0 110.025n {vdig} 111.975n {vdig} 112.025n 0)
Rdn sdn dn 200

* HOLD UNDER TEST, into the loop filter, held from 20 ns
Ib2 vhda ibias2 100u
Vhold hold 0 dc 0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
Xhold 0 0 0 hold vtune ibias2 vhda vdig vss dzpump
XR1 vtune vc1 vss rppd w=1e-6 l=15.3e-6 b=0 m=1
XC1 vc1 vss cap_cmim w=68.6e-6 l=68.6e-6 m=4
XC2 vtune vss cap_cmim w=34e-6 l=34e-6 m=1

.ic v(vtune)=0 v(vc1)=0

.control
set num_threads=1
let failed = 0

* STATIC CURRENTS, pump idle
op
let idda_on = -i(Vdda)
let idig = -i(Vdig)
let va = v(vdda)
set vddv = "$&va"
let vd = v(vdig)
set vdigv = "$&vd"
echo "idda_on = $&idda_on"
echo "idig = $&idig"

* DEAD ZONE SWEEP
* A failed meas keeps its old value, so each one starts from a value the checks reject
tran 2p 114n 0 5p
let widths = vector(11)
let widths[0] = 0.2n
let widths[1] = 0.4n
let widths[2] = 0.45n
let widths[3] = 0.5n
let widths[4] = 0.55n
let widths[5] = 0.6n
let widths[6] = 0.65n
let widths[7] = 0.7n
let widths[8] = 0.8n
let widths[9] = 1n
let widths[10] = 1.5n
let qup = vector(11)
let qdn = vector(11)
let k = 0
foreach label 200p 400p 450p 500p 550p 600p 650p 700p 800p 1000p 1500p
  let t0 = 4n + 5n*k
  let t1 = t0 + 5n
  let q = 1
  meas tran q integ i(Vt) from=$&t0 to=$&t1
  if abs(q) > 1n
    let failed = 1
  end
  let qup[k] = q
  echo "q_up_$label = $&q"
  let t0 = 59n + 5n*k
  let t1 = t0 + 5n
  let q = 1
  meas tran q integ i(Vt) from=$&t0 to=$&t1
  if abs(q) > 1n
    let failed = 1
  end
  let qdn[k] = -q
  echo "q_dn_$label = $&q"
  let k = k + 1
end

* dead zone: width at which the pumped charge first exceeds 20 fC, interpolated
let dz_up = 0
let dz_dn = 0
let k = 1
while k < 11
  if dz_up = 0
    if qup[k] > 20f
      let dz_up = widths[k-1] + (widths[k] - widths[k-1])*(20f - qup[k-1])/(qup[k] - qup[k-1])
    end
  end
  if dz_dn = 0
    if qdn[k] > 20f
      let dz_dn = widths[k-1] + (widths[k] - widths[k-1])*(20f - qdn[k-1])/(qdn[k] - qdn[k-1])
    end
  end
  let k = k + 1
end
let slope_up = (qup[10] - qup[9])/0.5n
let slope_dn = (qdn[10] - qdn[9])/0.5n
echo "dz_up = $&dz_up"
echo "dz_dn = $&dz_dn"
echo "i_up_slope = $&slope_up"
echo "i_dn_slope = $&slope_dn"

* PUMP CURRENTS OVER THE VTUNE WINDOW, UP or DN held high
alter Vup dc = $vdigv
dc Vt 0.5 2.0 0.75
let iu05 = 1
let iu12 = 1
let iu20 = 1
meas dc iu05 find i(Vt) at=0.5
meas dc iu12 find i(Vt) at=1.25
meas dc iu20 find i(Vt) at=2.0
if abs(iu05) > 1m or abs(iu12) > 1m or abs(iu20) > 1m
  let failed = 1
end
echo "i_up = $&iu12"
echo "i_up_0v5 = $&iu05"
echo "i_up_2v0 = $&iu20"
set iup = "$&iu12"
alter Vup dc = 0
alter Vdn dc = $vdigv
dc Vt 0.5 2.0 0.75
let id05 = 1
let id12 = 1
let id20 = 1
meas dc id05 find i(Vt) at=0.5
meas dc id12 find i(Vt) at=1.25
meas dc id20 find i(Vt) at=2.0
if abs(id05) > 1m or abs(id12) > 1m or abs(id20) > 1m
  let failed = 1
end
alter Vdn dc = 0
let i_dn = -id12
let i_dn_0v5 = -id05
let i_dn_2v0 = -id20
let mismatch = ($iup - i_dn)/(0.5*($iup + i_dn))
echo "i_dn = $&i_dn"
echo "i_dn_0v5 = $&i_dn_0v5"
echo "i_dn_2v0 = $&i_dn_2v0"
echo "mismatch = $&mismatch"

* IDLE AND OFF LEAKAGE, UP and DN low, then fll_en low as well
dc Vt 0.5 2.0 1.5
let li05 = 1
let li20 = 1
meas dc li05 find i(Vt) at=0.5
meas dc li20 find i(Vt) at=2.0
if abs(li05) > 1m or abs(li20) > 1m
  let failed = 1
end
echo "idle_0v5 = $&li05"
echo "idle_2v0 = $&li20"
alter Ven dc = 0
dc Vt 0.5 2.0 1.5
let lk05 = 1
let lk20 = 1
meas dc lk05 find i(Vt) at=0.5
meas dc lk20 find i(Vt) at=2.0
if abs(lk05) > 1m or abs(lk20) > 1m
  let failed = 1
end
echo "leak_0v5 = $&lk05"
echo "leak_2v0 = $&lk20"
op
let idda_off = -i(Vdda)
echo "idda_off = $&idda_off"
alter Ven dc = $vddv

* HOLD FROM 0 V INTO THE LOOP FILTER
tran 100p 1.5u 0 1n uic
let hold_v = -1
let hold_c1 = -1
let t_in = -1
let ihold = 1
meas tran hold_v find v(vtune) at=1.5u
meas tran hold_c1 find v(vc1) at=1.5u
if hold_v > 0
  let band = hold_v - 0.0125
  meas tran t_in when v(vtune)=$&band rise=1
end
meas tran ihold avg i(Vhda) from=1.4u to=1.5u
if hold_v < 0 or hold_c1 < 0 or t_in < 20n or ihold > 0
  let failed = 1
end
let hold_settle = t_in - 20n
let idda_hold = -ihold
echo "hold_v = $&hold_v"
echo "hold_c1 = $&hold_c1"
echo "hold_settle = $&hold_settle"
echo "idda_hold = $&idda_hold"

if failed
  echo "error: a measurement failed"
  quit 1
end
.endc

.end
