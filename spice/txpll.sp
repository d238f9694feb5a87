* Transmit clock PLL: the leaf cells joined, with the coil model and estimated wire loads between blocks

.subckt txpll ref_in i_p i_n q_p q_n fb clk_count clk_logic amp_high band3 band2 band1 band0 trim3 trim2 trim1 trim0 bias_en vtune_hold fll_en ss_en vdda vdig vss

* CONTROLS TO 2.5 V
xls_band3 band3 band3_h vdig vdda vss lsup
xls_band2 band2 band2_h vdig vdda vss lsup
xls_band1 band1 band1_h vdig vdda vss lsup
xls_band0 band0 band0_h vdig vdda vss lsup
xls_trim3 trim3 trim3_h vdig vdda vss lsup
xls_trim2 trim2 trim2_h vdig vdda vss lsup
xls_trim1 trim1 trim1_h vdig vdda vss lsup
xls_trim0 trim0 trim0_h vdig vdda vss lsup
xls_bias bias_en bias_en_h vdig vdda vss lsup
xls_hold vtune_hold vtune_hold_h vdig vdda vss lsup
xls_fll fll_en fll_en_h vdig vdda vss lsup
xls_ss ss_en ss_en_h vdig vdda vss lsup

* BIAS
xbias bias_en_h vb ib_vco ib_iqdiv ib_bufi ib_bufq ib_div1 ib_div2 ib_div3 ib_divq ib_c2c ib_dz ib_sspd ib_gm ib_pk vdda vss bias

* OSCILLATOR
xcoil tank_p tank_n ct vss coil
xvco tank_p tank_n ct base_p base_n vb vtune band3_h band2_h band1_h band0_h trim3_h trim2_h trim1_h trim0_h ib_vco vdda vss vco_core

* AMPLITUDE DETECTOR
xpk base_p base_n amp_high ib_pk vdda vdig vss peakdet

* QUADRATURE AND OUTPUT BUFFERS
xiq base_p base_n iq_ip iq_in iq_qp iq_qn ib_iqdiv vdda vss iqdiv
xbufi iq_ip iq_in i_p i_n ib_bufi vdda vss cmlbuf
xbufq iq_qp iq_qn q_p q_n ib_bufq vdda vss cmlbuf

* FEEDBACK DIVIDER
xdiv1 iq_ip iq_in div1_p div1_n ib_div1 vdda vss cmldiv2
xdiv2 div1_p div1_n div2_p div2_n ib_div2 vdda vss cmldiv2
xdiv3 div2_p div2_n div3_p div3_n ib_div3 vdda vss cmldiv2
xdivq iq_qp iq_qn dummy_p dummy_n ib_divq vdda vss cmldiv2
xc2c div3_p div3_n fb_1g ib_c2c vdda vdig vss cml2cmos
xtspc fb_1g fb vdig vss tspc2
xdiv8 fb clk_count vdig vss div8

* REFERENCE PATH
xrefbuf ref_in ref vdig vss refbuf
xdiv4 ref clk_logic vdig vss div4

* FREQUENCY LOOP
xpfd ref fb up dn vdig vss pfd
xdz up dn fll_en_h vtune_hold_h vtune ib_dz vdda vdig vss dzpump

* SUB-SAMPLING LOOP
xsspd ref base_p base_n hold_p hold_n pulse ib_sspd vdda vdig vss sspd
xgm hold_p hold_n pulse ss_en_h vtune ib_gm vdda vss gmpump
xlpf vtune vss lpf

* WIRE LOADS BETWEEN BLOCKS
xwires base_p base_n iq_ip iq_in iq_qp iq_qn div3_p div3_n fb ref vtune pulse hold_p hold_n vss wires
.ends txpll
