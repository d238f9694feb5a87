# dzpump: pump turns the wrong way at 1.2 ns of lead

The first version of the model bench read the frequency pump through pfd and dzpump with the reference 0.3 to 1.2 ns ahead of or behind fb, over three cycles at each offset. At tt a lead of 1.2 ns pumped -120 fC a cycle out of vtune and a lag of 1.2 ns pumped +106 fC into it, the opposite of every offset from 0.6 to 0.9 ns (+29 to +131 fC and -56 to -147 fC). The current waveform of the 1.2 ns lead is a DN pulse of 441 uA.

The cause has not been traced. It matches the state change of the note "dzpump: input load moved the pfd out of its state at 1 ns", where a reference edge that arrives while the reset releases is missed and the pfd settles with the other input leading. The frequency loop sweeps through every offset while the tank is off frequency, so the sign of its mean charge over a sweep should be checked on the fll testbench.

The model bench keeps its offsets within 0.9 ns, where the dead zone and the pump current are read.
