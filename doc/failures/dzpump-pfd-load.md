# dzpump: input load moved the pfd out of its state at 1 ns

A version with two NOR3 gates loaded up and dn with 14u and 18u of lv gate. In the fll testbench at tt the 1 ns offset, exactly half the reference period, then pumped -143 fC instead of a positive charge. With the slower pfd outputs the reset was still releasing when the next reference edge arrived, that edge was missed, and the pfd settled with DN leading by 1 ns.

The gates were replaced by steering switches driven from the input inverters, which leaves 12u of lv gate on each input. The fll testbench at tt then gives +146 fC at 1 ns. Note that the offsets of 1.5 and 1.9 ns still give almost no charge, as they did before, because they lie inside the pfd's own blind range.
