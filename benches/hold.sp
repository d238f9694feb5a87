* hold testbench: vtune with both pumps idle on the loop filter, and the step when ss_en rises

.param vtune0={preset_vtune}
.param fll_on=1 ss_on=0 ss_rise=10n

* SUPPLIES
vdda vdda 0 {vdd}
vdig vdig 0 {vdig}

* REFERENCE AND FEEDBACK
* fb is a copy of the reference through its own receiver, so UP and DN carry only the pfd reset pulse.
vref ref_src 0 pulse(0 {vdig} 1n 100p 100p 0.9n 2n)
rref ref_src ref_in 50
vfb fb_src 0 pulse(0 {vdig} 1n 100p 100p 0.9n 2n)
rfb fb_src fb_in 50
xrefbuf ref_in ref vdig 0 refbuf
xfbbuf fb_in fb vdig 0 refbuf

* CONTROLS
ven bias_en 0 {vdig}
vhold vtune_hold 0 0
vfll fll_en 0 {fll_on*vdig}
vss_en ss_en 0 pwl(0 {ss_on*vdig} {ss_rise} {ss_on*vdig} {ss_rise+100p} {vdig})
xls_bias bias_en bias_en_h vdig vdda 0 lsup
xls_hold vtune_hold vtune_hold_h vdig vdda 0 lsup
xls_fll fll_en fll_en_h vdig vdda 0 lsup
xls_ss ss_en ss_en_h vdig vdda 0 lsup

* BIAS
xbias bias_en_h vb ib_vco ib_iqdiv ib_bufi ib_bufq ib_div1 ib_div2 ib_div3 ib_divq ib_c2c ib_dz ib_sspd ib_gm ib_pk vdda 0 bias

* BASE NODES AT REST
* The base bias network of vco_core with the tank stopped, so the sampler holds no difference.
xrba vb base_p 0 rppd w=0.5e-6 l=7.5e-6 m=1 b=0
xrbb vb base_n 0 rppd w=0.5e-6 l=7.5e-6 m=1 b=0
xcvb vb 0 cap_cmim w=20e-6 l=20e-6 m=1

* PUMPS AND FILTER
xpfd ref fb up dn vdig 0 pfd
xdz up dn fll_en_h vtune_hold_h vtune ib_dz vdda vdig 0 dzpump
xsspd ref base_p base_n hold_p hold_n pulse ib_sspd vdda vdig 0 sspd
xgm hold_p hold_n pulse ss_en_h vtune ib_gm vdda 0 gmpump
xlpf vtune 0 lpf

* WIRE LOADS
xw_ref ref 0 cparasitic c=10f
xw_fb fb 0 cparasitic c=8f
xw_vtune vtune 0 cparasitic c=10f
xw_pulse pulse 0 cparasitic c=3f
xw_hold_p hold_p 0 cparasitic c=2f
xw_hold_n hold_n 0 cparasitic c=2f

* START STATE
* The base nodes are held at vb through the operating point, because it failed at fast with the sampler's
* followers free.
.ic v(vtune)={vtune0} v(xlpf.mid)={vtune0}
.ic v(base_p)={vdd-preset_vbdrop} v(base_n)={vdd-preset_vbdrop} v(vb)={vdd-preset_vbdrop}

* CONVERGENCE
* At the slow-and-cold crossing the operating point failed at the PTAT core's npn, and with rshunt alone
* at the sampler's follower. 1 Gohm from every node and gmin at 1e-10 S let it converge; both leak under
* 1 nA at vtune, a few microvolts over the bench's 100 ns.
.option rshunt=1e9 gmin=1e-10

.control
set num_threads=1
option method=trap
let failures = 0
let drift = vector(2)
let enable_step_mv = -1

* HANDOVER THEN LOCKED
* In the handover run ss_en rises at ss_rise with fll_en high, and the drift is taken once the step has
* passed. In the locked run fll_en is low and ss_en high from the start. Each level is the mean over one
* reference cycle, so the window ripple cancels.
let case = 0
foreach state handover locked
  let fll = 1 - const.case
  alterparam fll_on = $&fll
  let enabled = const.case
  alterparam ss_on = $&enabled
  reset
  let first = 110n - 60n * const.case
  let last = first + 100n
  let stop_time = last + 2n
  tran 20p $&stop_time 0 50p

  let start = -1
  let stop = -1
  let mark = first + 2n
  meas tran start avg v(vtune) from=$&first to=$&mark
  meas tran stop avg v(vtune) from=$&last to=$&stop_time
  if start < 0 or stop < 0
    let const.failures = const.failures + 1
  end
  let const.drift[const.case] = 1e3 * (stop - start)
  let value = const.drift[const.case]
  echo "vtune_drift_$state = $&value"

  if const.case = 0
    let before = -1
    let high = -1
    let low = -1
    meas tran before find v(vtune) at=10n
    meas tran high max v(vtune) from=10n to=110n
    meas tran low min v(vtune) from=10n to=110n
    if before < 0 or high < 0 or low < 0
      let const.failures = const.failures + 1
    end
    let const.enable_step_mv = 1e3 * (high - before)
    if before - low > high - before
      let const.enable_step_mv = 1e3 * (before - low)
    end
  end
  let const.case = const.case + 1
end

setplot const
let vtune_drift_mv = vecmax(abs(drift))
echo "vtune_drift_mv = $&vtune_drift_mv"
echo "enable_step_mv = $&enable_step_mv"
if failures > 0
  echo "error: $&failures measurements failed"
  quit 1
end
.endc
.end
