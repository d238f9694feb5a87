# filament-lock datasheet

filament-lock is the transmit clock of a 32 Gb/s quarter-rate serializer on IHP SG13G2. A sub-sampling PLL locks a 16 GHz npn13G2 LC oscillator to a 500 MHz reference (N = 32), and a CML divide-by-two gives the 8 GHz I and Q clocks. In lock the detector samples the tank directly on the reference edge, so no divider sits in the phase path. A frequency-locked helper loop with a dead-zone pump brings the oscillator to the right harmonic and then goes quiet.

Every figure below names the run that made it and its source: schematic (transistors with junction areas and estimated wire loads), model, or extracted layout. Nothing here comes from an extracted layout yet.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| ref_in | in | 0 to vdig | 500 MHz reference, 50 ohm source, duty cycle 50 +- 1.5 % |
| i_p, i_n, q_p, q_n | out | CML from vdda | 8 GHz I and Q clocks into the serializer's 50 fF inputs |
| fb | out | 0 to vdig | 500 MHz feedback clock (oscillator / 32) |
| clk_count | out | 0 to vdig | fb / 8, 62.5 MHz, the band-search counter clock |
| clk_logic | out | 0 to vdig | ref / 4, 125 MHz, the logic clock |
| band3 to band0 | in | 0 to vdig | capacitor bank code, code 0 is the highest band |
| bias_en | in | 0 to vdig | bias on |
| vtune_hold | in | 0 to vdig | holds vtune at vdda/2 |
| fll_en | in | 0 to vdig | frequency loop pump on |
| ss_en | in | 0 to vdig | sub-sampling pump on |
| vdda, vdig, vss | supply | 2.5 V and 1.2 V, +-5 % | analog and logic supplies, common ground |

The reference duty cycle sets the sub-sampling pump window (the reference high phase, 1 ns), and the window sets the loop gain. A duty cycle within 50 +- 1.5 % keeps the window within 3 %.

## Performance

All figures come from the transistor schematics (junction areas, estimated wire loads, the coil as its pi model) unless the source says model. The runs are the benches of `signoff/txpll.toml` and the block benches under `benches/blocks`, as named.

| Row | Limit | tt | slow | fast | Run | Status |
|---|---|---|---|---|---|---|
| Bank low end | at most 15.6 GHz | 14.32 GHz | no figure | 15.03 GHz | vco bench (signoff sim, 76bb0f8) | fails at slow |
| Bank high end | at least 16.4 GHz | 17.46 GHz | no figure | 18.23 GHz | vco bench (signoff sim, 76bb0f8) | fails at slow |
| Band overlap | at least 0 MHz | 229.4 MHz | no figure | 301.8 MHz | vco bench (signoff sim, 76bb0f8) | fails at slow |
| Power | at most 60 mW | 45.00 mW | 36.88 mW | 54.08 mW | power bench (signoff sim, b8fdd20) | met |
| Lock drift at tt | at most 1 ps | 0.248 ps | | | loop bench (signoff sim, 76bb0f8), schematic | met |
| Lock drift, every corner | at most 1 ps | 0.248 ps | 0.454 ps | 0.715 ps | loop bench (signoff sim, 76bb0f8, 80 cycles at slow), schematic | met |
| Bandwidth | 5.6 to 10.4 MHz | 8.00 MHz | 3.77 MHz | 9.80 MHz | model bench (signoff sim, tt on fda5b06, fast on b8fdd20, slow on 76bb0f8), model | missed at slow |
| Phase margin | at least 55 deg | 58.7 deg | 59.7 deg | 58.4 deg | model bench (same runs), model | met |
| Model agreement | within 20 % | 17.2 % | 17.5 % | 22.0 % | loop bench against the loop model (same runs as the lock drift) | missed at fast |
| Random jitter | at most 1.5 ps rms at slow | | | | noise budget, not built | pending |
| Reference spur | at most -40 dBc | | | | spur bench, not built | pending |
| I/Q phase error | at most 4 deg | | | | iq bench, not built | pending |
| Cold start | at most 20 us | 12.81 us | 12.83 us | 12.82 us | model bench through the logic bench (same runs as the bandwidth), model | met |
| Logic bench, failures and cases | 0 and at least 3 | 0, 6 | | | logic bench (make logic-bench, 02b3020), RTL on the block models | met |
| Unknown outputs after reset | 0 | 0 | | | reset test (make logic-reset, 02b3020), RTL | met |

Block figures behind the loop gain, from the block benches run by hand:

| Figure | tt | slow | fast |
|---|---|---|---|
| Lock code and vtune for 16 GHz (vco bench, signoff sim, 76bb0f8) | 6, 1.314 V | 3, near 1.42 V (8 ns run by hand on f728dbe) | 10, 1.301 V |
| Kvco at the lock code (vco bench, signoff sim, tt on 4888f66, slow and fast on f728dbe) | 417 MHz/V | | 385 MHz/V |
| Base amplitude a side at the lock code (vco bench, signoff sim, tt on 4888f66, slow and fast on f728dbe) | 0.143 V | 0.105 V (8 ns run) | 0.175 V |
| Tail over its critical current at code 15 (vco bench, signoff sim, tt and fast on 76bb0f8, slow on f728dbe) | 2.32 | 1.11 | 3.75 |
| Sampler slope A_s at the IP's base amplitude (aaf41c4) | 0.186 V/rad | 0.104 V/rad | 0.253 V/rad |
| Pump window | 1.016 ns | 1.026 ns | 1.008 ns |
| gmpump gm at vtune 1.25 V (gmpump bench, by hand, 7268836) | 24.2 uS | 20.7 uS | 27.7 uS |
| Loop filter R1, C1, C2 (model bench, signoff sim, tt on f7b072e, fast on face61d) | 4.00 kohm, 44.8 pF, 1.81 pF | | 3.59 kohm, 40.3 pF, 1.63 pF |

Kss from the detector bench at tt, at the IP's own base amplitude, is 2.58 uA/rad, 22 % below the value that the filter was sized for. At slow the oscillator is not yet twice its critical current, and 21 of its 34 points do not settle within the vco bench's 4 ns, so the bank rows fail there. The gm figures were measured before the last sampler change, which raised the held level and with it the effective gm.
Kss from the detector bench by hand on 7268836 is 4.59 uA/rad at tt, 39 % above the value that the filter was sized for (slow 2.82, fast 5.39 uA/rad). The gmpump bench holds its input common mode at 0.3 V.

The model bench measures the same gains at the IP's own base amplitude (signoff sim, tt on fda5b06, slow on 76bb0f8, fast on b8fdd20). Kss is 2.85 uA/rad at tt, 1.48 at slow and 4.10 at fast, Kvco at the lock code 425, 361 and 400 MHz/V, and A_s 0.180, 0.104 and 0.239 V/rad. The pump's charge settles by 0.64 a cycle at tt, a pole at 36 MHz (26 at slow, 44 at fast), which takes about 7 degrees from the margin. The project README lists every figure of those runs under Loop model.

## Registers

The APB block runs on its own PCLK. Quasi-static control fields cross into clk_logic through two-flop synchronisers. lock, lol, fail and ref_lost cross into PCLK through two flip-flops each, with lock gated by ref_lost, so STATUS shows a lost reference even while clk_logic is stopped. state, band and COUNT cross by a toggle handshake. The register block is txpll_apb of the start-up logic (doc/logic.md).

| Address | Register | Fields |
|---|---|---|
| 0x00 | CTRL | enable, restart (self-clearing), band_force, band_value[3:0] |
| 0x04 | TARGET | count target per long window, reset 128 |
| 0x08 | STATUS | lock, lol (sticky, write 1 to clear), fail, ref_lost, state[2:0], band[3:0] |
| 0x0C | COUNT | last window count |

## Bring-up

1. Apply vdda and vdig, then the reference.
2. Set CTRL.enable. The sequencer raises bias_en and waits 0.5 us for the bias.
3. Band search holds vtune at vdda/2 and runs a 4-bit successive approximation of the bank code, counting clk_count over long windows of 256 clk_logic cycles against TARGET.
4. The frequency loop releases vtune with fll_en high, checks short windows of 64 clk_logic cycles, and steps the code towards the target after two failed windows. A step that would leave codes 0 to 15 enters FAIL, which holds vtune at vdda/2 until restart.
5. Handover raises ss_en. One long window within 1 count asserts lock and drops fll_en.
6. In lock the count is accumulated over back-to-back long windows. When the total leaves 2 counts, lock clears, lol is set and the frequency loop restarts.

Steps 2 to 6 belong to the logic, which is not built yet. The transistor loop bench starts at step 5 with a preset code and vtune, and at tt it locks within 50 reference cycles from 7 ps off, with the reference settling 13.8 ps before the falling tank crossing.
