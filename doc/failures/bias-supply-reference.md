# bias: supply-referenced current spread too far for the VCO

The first reference set its 25 µA unit as (vdda - Vgs)/R1 with no feedback loop. The bias bench gave 82.2, 100.1 and 122.6 µA at slow, tt and fast, because the rppd corner (±10 %) and the supply (±5 %, seen through vdda - Vgs) moved the current in the same direction at each corner. With the VCO tail mirrored from it, the fast corner reached a base-collector voltage of 0.51 V at the crest of code 0, over the 0.4 V allowed.

The reference is now a self-biased Vgs/R1 loop (MA, MB, R1) with a start-up branch (MS1 to MS4) that releases once na passes Vth. The bias bench gives 87.7, 100.2 and 110.3 µA at slow, tt and fast, and vb follows the same Vgs through the R2/R1 ratio.
