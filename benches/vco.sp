* vco testbench: bank codes over the vtune window, with bias, coil and the real base-node loads

.include ../spice/wires.sp

.param vt=1.25 b3=0 b2=0 b1=0 b0=0

* SUPPLIES
vdd vdda 0 {vdd}
vsense vdda vdda_core 0
vdig vdig 0 {vdig}
ven bias_en 0 {vdd}

* BIAS
xbias bias_en vb ib_vco ib_iqdiv ib_bufi ib_bufq ib_div1 ib_div2 ib_div3 ib_divq ib_c2c ib_dz ib_sspd ib_gm vdda 0 bias
xd3 ib_div3 ib_div3 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd4 ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd5 ib_dz ib_dz 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1

* BANK CONTROLS
* The bank gates are driven through lsup as in txpll, because the tank frequency depends on the
* gates' impedance at RF. Ideal sources on the gates read 17 to 51 MHz higher at tt.
vband3 band3 0 {b3*vdig}
vband2 band2 0 {b2*vdig}
vband1 band1 0 {b1*vdig}
vband0 band0 0 {b0*vdig}
xls_band3 band3 band3_h vdig vdda 0 lsup
xls_band2 band2 band2_h vdig vdda 0 lsup
xls_band1 band1 band1_h vdig vdda 0 lsup
xls_band0 band0 band0_h vdig vdda 0 lsup

* OSCILLATOR
vtune vtune 0 {vt}
xcoil tank_p tank_n ct 0 coil
xvco tank_p tank_n ct base_p base_n vb vtune band3_h band2_h band1_h band0_h ib_vco vdda_core 0 vco_core

* Charge of 75 fC across the tank starts the oscillation near its final amplitude.
ikick tank_p tank_n pulse(0 3m 0 5p 5p 20p 1)

* BASE-NODE LOADS
xiq base_p base_n iq_ip iq_in iq_qp iq_qn ib_iqdiv vdda 0 iqdiv
xbufi iq_ip iq_in out_ip out_in ib_bufi vdda 0 cmlbuf
xbufq iq_qp iq_qn out_qp out_qn ib_bufq vdda 0 cmlbuf
xdiv1 iq_ip iq_in div1_p div1_n ib_div1 vdda 0 cmldiv2
xdivq iq_qp iq_qn divq_p divq_n ib_divq vdda 0 cmldiv2
cser_ip out_ip 0 50f
cser_in out_in 0 50f
cser_qp out_qp 0 50f
cser_qn out_qn 0 50f
xwire_ip out_ip 0 cparasitic c=20f
xwire_in out_in 0 cparasitic c=20f
xwire_qp out_qp 0 cparasitic c=20f
xwire_qn out_qn 0 cparasitic c=20f
xdiv2 div1_p div1_n div2_p div2_n ib_div2 vdda 0 cmldiv2

* SAMPLER AND PUMP
* The reference is held low, so the sampler tracks the base nodes through its followers, with gmpump
* enabled behind its hold nodes. The pump's output current goes into the vtune source.
vref ref_source 0 0
rref ref_source ref 50
vss_en ss_en 0 {vdd}
xsspd ref base_p base_n hold_p hold_n pulse ib_sspd vdda vdig 0 sspd
xgm hold_p hold_n pulse ss_en vtune ib_gm vdda 0 gmpump

* WIRE LOADS
* div3 and fb are not in the bench, so their wire caps go to ground.
xwires base_p base_n iq_ip iq_in iq_qp iq_qn 0 0 0 ref vtune pulse hold_p hold_n 0 wires

.control
set num_threads=1
option method=trap

* Each point runs 1 ns at 1 ps, at least 54 steps a cycle, and measures 8 periods after 0.3 ns.
* A failed meas keeps an old value, so every figure is preset to one the post rejects.
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let c = $code
  let bit3 = floor(c / 8)
  let bit2 = floor((c - 8 * bit3) / 4)
  let bit1 = floor((c - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = c - 8 * bit3 - 4 * bit2 - 2 * bit1
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  * The index in $point[0] ends the variable's name, which would otherwise run on into the underscore.
  foreach point 0 1 2 3
    let volts = 0.5 + 0.5 * $point
    alterparam vt = $&volts
    reset
    tran 1p 1.0n 0 1p
    let vd = v(tank_p) - v(tank_n)
    let vbd = v(base_p) - v(base_n)
    let vce_a = v(tank_p) - v(xvco.tail)
    let vce_b = v(tank_n) - v(xvco.tail)
    let vbc_a = v(base_n) - v(tank_p)
    let vbc_b = v(base_p) - v(tank_n)
    let t_first = 0
    let t_last = 0
    let tank_peak = -1
    let base_peak = -1
    let supply = 0
    let vce_a_max = 99
    let vce_b_max = 99
    let vbc_a_max = 99
    let vbc_b_max = 99
    let vtune_set = -1
    meas tran t_first when vd=0 rise=1 td=0.3n
    meas tran t_last when vd=0 rise=9 td=0.3n
    meas tran tank_peak max vd from=0.3n to=1.0n
    meas tran base_peak max vbd from=0.3n to=1.0n
    meas tran vce_a_max max vce_a from=0.3n to=1.0n
    meas tran vce_b_max max vce_b from=0.3n to=1.0n
    meas tran vbc_a_max max vbc_a from=0.3n to=1.0n
    meas tran vbc_b_max max vbc_b from=0.3n to=1.0n
    meas tran supply avg i(vsense) from=0.3n to=1.0n
    meas tran vtune_set avg v(vtune) from=0.3n to=1.0n
    let freq_ghz = 0
    if t_last > t_first
      let freq_ghz = 8 / (t_last - t_first) * 1e-9
    end
    let tank_amp = tank_peak / 2
    let base_amp = base_peak / 2
    let vce_max = (vce_a_max + vce_b_max) / 2 + abs(vce_a_max - vce_b_max) / 2
    let vbc_max = (vbc_a_max + vbc_b_max) / 2 + abs(vbc_a_max - vbc_b_max) / 2
    let supply_ma = supply * 1e3
    echo "t$point[0]_vtune_v_c$code = $&vtune_set"
    echo "t$point[0]_freq_ghz_c$code = $&freq_ghz"
    echo "t$point[0]_tank_amp_v_c$code = $&tank_amp"
    echo "t$point[0]_base_amp_v_c$code = $&base_amp"
    echo "t$point[0]_vce_max_v_c$code = $&vce_max"
    echo "t$point[0]_vbc_max_v_c$code = $&vbc_max"
    echo "t$point[0]_supply_ma_c$code = $&supply_ma"
    destroy all
  end
end
.endc

.end
