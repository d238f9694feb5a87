# I/Q benches: the drive came from the untrimmed oscillator

benches/iq.sp and benches/iqdiv.sp took their base-node drive from the block bench of iqdiv, 0.143, 0.105 and 0.175 V a side at tt, slow and fast, which an 8 ns run of the oscillator gave before the amplitude trim was built. With the trim the lock code runs at 0.150, 0.153 and 0.144 V a side (model bench, CI run of 01378b2), so the slow corner was driven a third low. Over 20 mismatch samples at slow the I/Q phase error reached 3.79 deg there, and at tt 1.89 deg.

Both benches now drive the trimmed amplitudes. On 42994a2 the worst of 20 samples is 1.75 deg at tt, 2.72 deg at slow and 1.49 deg at fast. The block benches under benches/blocks keep the old drive, as they are run by hand and record the design steps that used them.
