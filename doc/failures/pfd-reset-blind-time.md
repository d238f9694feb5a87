# pfd: reset path too slow for a 1 ns offset

The first pfd had a sg13g2_dlygate4sd1_1 after the reset NAND. The reset pulse was 495 ps at tt, and the flip-flops stayed in reset for about 0.95 ns after the lagging edge, counting the release through the same delay. In the fll testbench at tt with the reference leading by 1 ns, the next reference edge fell inside that window and was lost, so the pfd settled with DN leading and the pump charge had the wrong sign (-188 fC a cycle).

The delay cell was replaced by two sg13g2_inv_1, which keeps a full reset of both flip-flops (about 400 ps pulses) and shortens the blind time, so the leading input keeps the pulse at 1 ns.
