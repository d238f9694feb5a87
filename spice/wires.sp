* Estimated wire loads between the blocks of txpll

* Estimated routes of 30 to 100 um at about 0.1 fF/um on the lower metals. The base nodes carry
* sspd, iqdiv and peakdet side by side.
.subckt wires base_p base_n iq_ip iq_in iq_qp iq_qn div3_p div3_n fb ref vtune pulse hold_p hold_n vss
xw_base_p base_p vss cparasitic c=8f
xw_base_n base_n vss cparasitic c=8f
xw_iq_ip iq_ip vss cparasitic c=4f
xw_iq_in iq_in vss cparasitic c=4f
xw_iq_qp iq_qp vss cparasitic c=4f
xw_iq_qn iq_qn vss cparasitic c=4f
xw_div3_p div3_p vss cparasitic c=5f
xw_div3_n div3_n vss cparasitic c=5f
xw_fb fb vss cparasitic c=8f
xw_ref ref vss cparasitic c=10f
xw_vtune vtune vss cparasitic c=10f
xw_pulse pulse vss cparasitic c=3f
xw_hold_p hold_p vss cparasitic c=2f
xw_hold_n hold_n vss cparasitic c=2f
.ends wires
