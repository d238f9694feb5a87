# filament-lock datasheet

filament-lock is the transmit clock of a 32 Gb/s quarter-rate serializer on IHP SG13G2. A sub-sampling PLL locks a 16 GHz npn13G2 LC oscillator to a 500 MHz reference (N = 32), and a CML divide-by-two gives the 8 GHz I and Q clocks. In lock the detector samples the tank directly on the reference edge, so no divider sits in the phase path. A frequency-locked helper loop with a dead-zone pump brings the oscillator to the right harmonic and then goes quiet.

Every figure below names the run that made it and its source: schematic (transistors with junction areas and estimated wire loads), model, or extracted layout. The I/Q divider is the one drawn block, and every run that holds it simulates its extracted layout.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| ref_in | in | 0 to vdig | 500 MHz reference, 50 ohm source, duty cycle 50 +- 1.5 % |
| i_p, i_n, q_p, q_n | out | CML from vdda | 8 GHz I and Q clocks into the serializer's 50 fF inputs |
| fb | out | 0 to vdig | 500 MHz feedback clock (oscillator / 32) |
| clk_count | out | 0 to vdig | fb / 8, 62.5 MHz, the band-search counter clock |
| clk_logic | out | 0 to vdig | ref / 4, 125 MHz, the logic clock |
| amp_high | out | 0 to vdig | high while the oscillator's base amplitude a side is above peakdet's trip (about 0.155 V) |
| band3 to band0 | in | 0 to vdig | capacitor bank code, code 0 is the highest band |
| trim3 to trim0 | in | 0 to vdig | oscillator tail trim, 18 units plus the code, a PTAT unit of 100 uA at tt |
| bias_en | in | 0 to vdig | bias on |
| vtune_hold | in | 0 to vdig | holds vtune at vdda/2 |
| fll_en | in | 0 to vdig | frequency loop pump on |
| ss_en | in | 0 to vdig | sub-sampling pump on |
| vdda, vdig, vss | supply | 2.5 V and 1.2 V, +-5 % | analog and logic supplies, common ground |

The reference duty cycle sets the sub-sampling pump window (the reference high phase, 1 ns), and the window sets the loop gain. A duty cycle within 50 +- 1.5 % keeps the window within 3 %.

## Performance

The runs are the benches of `signoff/txpll.toml` and `signoff/iqdiv.toml` in one run of `.ci/run` on a clean clone of 2b86aea (CI), unless named otherwise. "Schematic, iqdiv extracted" means every block as its transistor schematic (junction areas, estimated wire loads, the coil as its pi model) except iqdiv, which is its extracted layout.

| Row | Limit | tt | slow | fast | Run | Status |
|---|---|---|---|---|---|---|
| Bank low end | at most 15.6 GHz | 14.57 GHz | 13.84 GHz | 15.33 GHz | vco bench (CI), schematic, iqdiv extracted | met |
| Bank high end | at least 16.4 GHz | 17.45 GHz | 16.67 GHz | 18.25 GHz | vco bench (CI), schematic, iqdiv extracted | met |
| Band overlap | at least 0 MHz | 243.8 MHz | 172.7 MHz | 321.2 MHz | vco bench (CI), schematic, iqdiv extracted | met |
| Power | at most 60 mW | 49.53 mW | | | power bench (CI), schematic, iqdiv extracted | met |
| Lock drift at tt | at most 1 ps | 0.324 ps | | | loop bench (CI), schematic, iqdiv extracted | met |
| Lock drift, every corner | at most 1 ps | 0.324 ps | 0.805 ps | 0.686 ps | loop bench (CI), schematic, iqdiv extracted | met |
| Bandwidth | 5.6 to 10.4 MHz | 9.76 MHz | 6.34 MHz | 9.77 MHz | model bench (CI), model | met |
| Closed-loop gain at 5.6 and 10.4 MHz (the bandwidth on transistors) | over and under -3.01 dB | +0.04, -3.33 dB | -2.64, -8.20 dB | +0.15, -2.94 dB | `make loop-response` on b057ad0, schematic, iqdiv extracted | missed at fast, pending |
| Phase margin | at least 55 deg | 61.6 deg | 62.9 deg | 62.8 deg | model bench (CI), model | met |
| Model agreement | within 20 % | 5.6 % | 14.3 % | 8.7 % | loop bench (CI), a 6 ps step applied in lock, against the loop model | met |
| Random jitter | at most 1.5 ps rms at slow | | | | noise budget, not built | pending |
| Reference spur | at most -40 dBc | | | | spur bench, not built | pending |
| I/Q phase error, 20 mismatch samples | at most 4 deg | 1.64 deg | | | iq bench (CI), at the serializer's clock pins, schematic, iqdiv extracted | met |
| I/Q phase error, no mismatch | at most 4 deg | 0.035 deg | 0.028 deg | 0.026 deg | iq bench (CI), as above | met |
| I/Q phase error of the divider alone, 20 samples | at most 4 deg | 1.65 deg | | | iqdiv bench of signoff/iqdiv.toml (CI), extracted | met |
| Cold start | at most 20 us | 13.58 us | 13.96 us | 13.71 us | model bench through the logic bench (CI), model | met |
| Logic bench, failures and cases | 0 and at least 3 | 0, 12 | | | logic bench (CI), RTL on the block models | met |
| Unknown outputs after reset | 0 | 0 | | | reset test (CI, bench logic), RTL | met |
| Logic setup slack at the slow and fast Liberty corners, 5 % derate | at least 0 ns | | 1.243 ns | 3.105 ns | flow bench (CI), routed logic with extracted parasitics | met |
| Logic hold slack, as above | at least 0 ns | | 0.268 ns | 0.051 ns | flow bench (CI), as above | met |
| Logic DRC and antenna violations on the final GDS | 0 and 0 | 0, 0 | | | flow bench (CI), as above | met |

Figures behind the loop gain and the trim, from the same runs:

| Figure | tt | slow | fast |
|---|---|---|---|
| Coil Q at 16 GHz (vco bench) | 10.01 | 7.62 | 12.75 |
| Band and trim code that the sequencer holds in the model bench | 7, 7 | 2, 11 | 12, 4 |
| peakdet trip, base amplitude a side (model bench) | 0.156 V | 0.158 V | 0.154 V |
| Base amplitude a side at the lock code (model bench) | 0.155 V | 0.153 V | 0.151 V |
| Kvco at the lock vtune, +-20 mV (model bench) | 430 MHz/V | 424 MHz/V | 411 MHz/V |
| Kss at the detector's zero (model bench) | 3.59 uA/rad | 2.17 uA/rad | 4.29 uA/rad |
| Delay from the sample to the centre of the pump's charge (model bench) | 2.63 ns | 3.39 ns | 2.23 ns |
| Tail over its critical current at trim code 15 and band code 15 (vco bench, at least 2) | 3.49 | 2.09 | 5.56 |
| Largest crest Vce and Vbc of the oscillator pair at the start state (band 8, trim code 15), the held code and one either side (vco bench) | 1.509 V, 0.184 V | 1.479 V, 0.012 V | 1.561 V, 0.364 V |
| Largest crest Vce and Vbc over all 16 trim codes at band 8 and the searched band (`make trim-sweep` on ea089fb, schematic, limits 1.6 V and 0.4 V) | 1.511 V, 0.229 V | 1.478 V, 0.064 V | 1.550 V, 0.347 V |
| The same at band 0, which CTRL can force | 1.533 V, 0.325 V | 1.487 V, 0.101 V | 1.568 V, 0.427 V (code 15, pending) |
| Free-running drift after 2 ns of 15 ns (`make drift` on 7cd98a0 at the former band 6, 2 and 11 presets, schematic, goal 1 MHz) | 0.71 MHz | 1.21 MHz | 0.47 MHz |

The coil's windings carry the metal's temperature coefficient, and the tail's unit is a PTAT current of 100 uA at tt (note "Oscillator tail reference"). The sequencer starts the oscillator from trim code 15 at band 8, where the tail is at least 2.09 times its critical current at every corner, and at slow it holds code 11 with four codes in reserve. Slow still misses the 1 MHz drift goal, a stretch figure outside CI.

At the crossings of the supply and temperature ranges (slow and cold, fast and hot at low supply, and the passives against the transistors at slow and fast) the bank, cold start and hold rows are met, the start-up margin is at least 2.43, and every code at band 8 and at the searched band keeps the oscillator pair within 1.6 V of crest Vce and 0.4 V of crest Vbc ([Crossings](crossings.md)). The bandwidth misses at the fast process with slow passives (10.99 MHz against 10.4), where the logic holds a band at vtune 1.54 V with a Kvco of 429 MHz/V, and the sampler's gain, 1.27 times the base amplitude when cold and 0.89 times when hot, takes the Kss span of trim and temperature out of the row at fast, at that crossing and at the slow process with fast passives ([Trim and temperature](trim_temperature.md)). Band 0 at the top trim codes passes 0.4 V of crest Vbc at fast and at fast and hot. The sequencer never applies it, since it starts the oscillator at band 8, but CTRL can force it with trim_force and band_force, so a forced trim code at band 0 should stay at or under the code that the sequencer holds there. These misses stand in signoff/pending.

The I/Q phase error is the phase of Q's fundamental against I's. The duty-cycle error of each clock, which no row covers and which the later correction loop is to take out, reaches 1.9 % on I and 2.4 % on Q over the 20 samples at tt (0.07 % and 0.09 % without mismatch), and single edges lie up to 5.6 deg from their place (CI). In runs of 20 samples at slow and fast, where the row does not run (signoff sim on 42994a2), the quadrature error reached 2.72 and 1.49 deg, and at slow the duty-cycle error 4.0 % and a single edge 8.5 deg. The I/Q benches drive the base nodes at the trimmed amplitude of the model bench, 0.155, 0.153 and 0.151 V a side at tt, slow and fast (signoff sim on ea089fb and 8ac0d83), about vb of the bias block bench (0.980, 1.102 and 0.888 V under vdda, 8ac0d83), both from spice/presets.sp. The layout of the divider is described in the note "I/Q divider layout" and drawn in doc/plots/iqdiv_layout.png.

The tuning curves of the 16 codes at tt, nine vtune points a code at the held trim code, are plotted in doc/plots/tuning_curves.png from one run of `make -j4 tuning-curves` on 8a6adaf (schematic, before the coil's temperature coefficient and the PTAT tail, at trim code 9), and the frequency and Kvco at every point are tabled in the note "Tuning curves at tt".

## Start-up logic layout

The start-up logic is placed and routed by the kit's stock OpenROAD flow with the project's config and constraints: clk_logic at 125 MHz, clk_count at 75 MHz, PCLK at 100 MHz, asynchronous to one another, and a 5 % derate. The flow bench times the routed block at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners apart, with its extracted parasitics, and counts DRC and antenna violations on the final GDS with the kit's KLayout decks (Start-up logic, Layout flow). In the CI run the block holds 2,187 cells with 296 flip-flops in 35,927 um2 of cells, on a die of 395 um by 395 um with its supply rings, and the figures are those of the rows above. doc/plots/logic_layout.png shows it.

## Registers

The APB block runs on its own PCLK, at up to 100 MHz. Quasi-static control fields cross into clk_logic through two-flop synchronisers. ref_lost crosses into PCLK through two flip-flops and lol as a toggle through two flip-flops. lock, fail, state, band, trim and COUNT cross by a toggle handshake, and while ref_lost is high STATUS reads lock, fail, state and band as their reset values (band 8), so it shows a lost reference even while clk_logic is stopped. pready is always high and pslverr always low. The register block is txpll_apb of the start-up logic (Start-up logic, Registers).

| Address | Register | Fields | Reset |
|---|---|---|---|
| 0x00 | CTRL | 0 enable, 1 restart (reads 0, a write of 1 restarts), 2 band_force, 7:4 band_value, 8 trim_force, 15:12 trim_value | 0x0001 |
| 0x04 | TARGET | 9:0 count target per long window | 128 |
| 0x08 | STATUS | 0 lock, 1 lol (sticky, write 1 to clear), 2 fail, 3 ref_lost, 6:4 state, 11:8 band, 15:12 trim | 0 |
| 0x0C | COUNT | 9:0 count of the last window, long or short | 0 |

STATUS.state reads RESET 0, BIAS 1, BAND 2, FLL 3, HANDOVER 4, LOCKED 5, FAIL 6 and TRIM 7. A write of band_force, band_value, trim_force or trim_value takes effect at the next pass through RESET and BIAS, so it is normally written together with restart.

## Bring-up

1. Apply vdda and vdig, then the reference.
2. CTRL.enable is set at reset, so the sequencer starts once rst_n is released and clk_logic runs (clearing enable holds it in RESET with the bias off). The sequencer raises bias_en with the trim at 15, the largest tail, and the bank at code 8, and waits 0.5 us for the bias. Reset, restart, enable and a lost reference all return the bank to code 8, where code 15 keeps the pair's crest within its limits at every corner (band 0 carries more amplitude and is reached only at the held code, or by CTRL).
3. TRIM holds vtune and the bank at code 8 and runs a 4-bit successive approximation of trim[3:0] on amp_high, 128 ns a step. A code whose amplitude trips is too large.
4. Band search holds vtune at vdda/2 and runs a 4-bit successive approximation of the bank code, counting clk_count over long windows of 256 clk_logic cycles against TARGET. The trim is then checked at the code found, one unit at a time, so the amplitude that sets the loop gain is trimmed at the lock band.
5. The frequency loop releases vtune with fll_en high, checks short windows of 64 clk_logic cycles, and steps the code towards the target after two failed windows. A step that would leave codes 0 to 15 enters FAIL, which holds vtune at vdda/2 until restart.
6. Handover raises ss_en. One long window within 1 count asserts lock and drops fll_en.
7. In lock the long windows follow each other with no lost count and their errors are summed. A window off by more than 2 counts, or a sum that leaves ±2 counts, clears lock, sets lol and returns to the frequency loop.

A count is 125 MHz of tank at 16 GHz. From a steady lock, an error of e counts a window is caught within 3/e + 1/8 long windows of 2.05 us, plus under 0.1 us, because the counter can hide one count of the sum and the sum is checked at every eighth of a window. 100 MHz (0.8 counts a window) is therefore caught within four windows (8.2 us). In the logic bench (signoff sim, 9e96d2f, model) steps of 100 MHz either way at four places in a window were caught within 2.79 to 3.78 windows (5.70 to 7.74 us). A loss of lock before 16 long windows (32.8 us) have passed since lock is a failed attempt at the code, as is a handover that ends without lock, and two failed attempts step the code like two failed short windows. A tank just beyond the bank's reach that a single window accepts is therefore lost twice and ends in FAIL (55 us after reset release in the logic bench, signoff sim, 3553280, model), while a loss after a longer hold relocks at the same code.

CTRL.trim_force with trim_value skips steps 3 and the check of step 4, like band_force for the bank. The model bench runs these steps in the logic bench on the block models fitted at each corner, and the cold start is 13.6 to 14.0 us. The transistor loop bench starts at step 6 with a preset band, trim and vtune.
