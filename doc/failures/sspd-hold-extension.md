# sspd: hold extension delay

The hold is stretched past the falling edge of ref by a NOR of ref and a delayed copy, so that the pump window ends while the sample is still held. The first delay chain had six lv inverters with 0.5 um channels and delayed by about 1 ns, half a reference period. The delayed copy then overlapped ref completely and the sampler never went back to track.

Four inverters with 0.35 um channels now give about 0.47 ns at tt, which leaves about 0.5 ns to track.
