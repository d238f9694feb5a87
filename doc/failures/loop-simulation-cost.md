# Closed-loop simulation cost

div8 and div4 were first built as ripple dividers of the kit's sg13g2_dfrbp_1. They divided correctly at every corner, but each flip-flop is 34 PSP transistors, and the five of them were a quarter of all the devices in the closed-loop deck. A 4 ns run of the whole IP at tt cost 35 ms of CPU a time point (3,239 points, 112 s, with other simulations on the machine), so 120 reference cycles at 1.25 ps a step would take close to two hours.

Fix: both dividers are now ripples of the TSPC toggle stage of tspc2, 11 transistors a stage plus one output inverter (24 devices for div4, 35 for div8, against 68 and 102). They divide at tt, slow and fast with a duty cycle of 0.49 to 0.50 and draw 18 to 22 uA (benches/blocks/div4.sp and div8.sp, run by hand). The pfd keeps its kit flip-flops.

For the same reason lsup lost its output inverter: the controls are static, so the latch node drives the control net itself through its weak pMOS. That removes 16 of the 458 MOS devices of the deck. The lsup bench still passes at tt, slow and fast (rise delay 1.2 ns at tt and 1.9 ns at slow, no static current).
