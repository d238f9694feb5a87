* model bench filter: admittance of lpf at vtune, biased at vdda/2
vac vtune 0 dc {vdd/2} ac 1
xlpf vtune 0 lpf
