# sspd: sampler gain at the slow corner (open)

With the first sampler the sspd testbench gave A_s = 0.284 V/rad at tt, 0.158 V/rad at slow and 0.309 V/rad at fast. The loop gain budget allows about 8 % of spread in A_s.

The hold extension is not the cause. The track ratio of the testbench was read over 4.1 to 4.28 ns, and at slow the hold is only released at 4.25 ns, so its 3 % figure came from the hold phase. The track phase at slow lasts about 0.33 ns, some twenty switch time constants. We fitted the 16 GHz fundamental at each node over the last 0.25 ns of track (6 um switches, tt against slow):

| Stage | tt | slow |
| --- | --- | --- |
| follower, emitter over base | 0.80 | 0.73 |
| coupling, sampling node over emitter | 0.81 | 0.85 |
| switch, hold over sampling node | 0.86 | 0.70 |

The switch resistance nearly doubles at slow (hot mobility and 1.14 V of gate drive), which moves the hold pole from about 27 to 16 GHz. 50 % more follower current raised the slow figure by only 4 %, so follower slew is a minor term. Wider switches were worse, as recorded in the note on wide switches.

We lowered the sampling level to 0.2 V, used 6 um switches with half-size dummies and no hold capacitor, doubled the NOR pull-down, and gave each follower two emitters. The refbuf edge at slow also improved, from 44 to 38 ps. The testbench now gives:

| Corner | A_s (V/rad) | against tt |
| --- | --- | --- |
| tt | 0.324 | |
| slow | 0.229 | -29 % |
| fast | 0.371 | +15 % |

This still misses the loop budget. The remaining spread is mostly the switch resistance, which tracks temperature and the thin-oxide threshold. More gate drive (a bootstrapped switch) or a pump whose gm rises with temperature are the candidates. Neither has been tried.
