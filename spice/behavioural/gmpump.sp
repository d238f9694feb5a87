* Behavioural transconductance pump with the ports of gmpump, a design aid outside the signed-off netlist

.subckt gmpump_behavioural hold_p hold_n pulse ss_en vtune ibias vdda vss
.param gm=24u

* Positive hold difference pumps charge into vtune, as the transistor gmpump does.
bpump vss vtune I = 'gm*(v(hold_p)-v(hold_n))*(v(pulse) > 1.25 ? 1 : 0)*(v(ss_en) > 1.25 ? 1 : 0)'
.ends gmpump_behavioural
