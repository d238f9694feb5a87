# Start-up logic

txpll_logic sequences the start-up of the PLL, trims the oscillator amplitude, searches the capacitor bank, detects lock and its loss, watches the reference and holds the APB registers. It runs in three clock domains: clk_logic (reference / 4, 125 MHz) for the sequencer, clk_count (feedback / 8, 62.5 MHz in lock) for the window counter and the reference watchdog, and pclk for the registers. amp_high from peakdet is asynchronous to all three. The generic Yosys synthesis (`make logic-synth`) of the RTL of commit 3553280 has 295 flip-flops and 1545 cells, with no latch and no multiple driver, against 290 and 1494 on commit cd9dd5b before losses of lock were counted as failed attempts and 259 and 1059 on commit bb27780 before the summed windows.

| File | Module | Domain |
|---|---|---|
| rtl/txpll_logic.sv | top, reset synchronisers, control crossings, bias_en | all |
| rtl/txpll_sequencer.sv | states, amplitude trim, band search, FLL code steps, lock detection | clk_logic |
| rtl/txpll_window.sv | window gate, chained long windows in eighths, edge counter and its result handshake | clk_logic, clk_count |
| rtl/txpll_watchdog.sv | heartbeat and reference timeout | clk_logic, clk_count |
| rtl/txpll_apb.sv | registers, lol, ref_lost synchroniser | pclk |
| rtl/txpll_handshake.sv | toggle handshake of the status bus | clk_logic to pclk |
| rtl/txpll_sync.sv | two-flop synchroniser | any |
| rtl/txpll_reset_sync.sv | asynchronous assert, synchronous release | any |

## Normal start

After reset the sequencer runs through the states below, one long window being 256 clk_logic cycles (2.048 us, 128 counts at 16 GHz) and a short one 64 cycles against TARGET/4.

| State | Code | Duration | vtune_hold | fll_en | ss_en | Exit |
|---|---|---|---|---|---|---|
| RESET | 0 | one cycle | 1 | 0 | 0 | enable high |
| BIAS | 1 | 64 cycles | 1 | 0 | 0 | timer |
| TRIM | 7 | four steps of 16 cycles | 1 | 0 | 0 | last trim bit decided |
| BAND | 2 | four long windows | 1 | 0 | 0 | last search bit decided |
| TRIM | 7 | one to seven steps of 16 cycles | 1 | 0 | 0 | amp_high changed, a bound, or six moves |
| FLL | 3 | 64 cycles, then short windows | 0 | 1 | 0 | a short window within 1 |
| HANDOVER | 4 | 64 cycles | 0 | 1 | 1 | timer |
| LOCKED | 5 | long windows | 0 | 1, 0 once lock | 1 | see below |
| FAIL | 6 | until restart | 1 | 0 | 0 | restart, enable low or reset |

TRIM keeps code 7 so that the codes of the other states stay as they were. The band search tries codes from the top bit down and keeps a bit while the count still reaches TARGET, because a higher code lowers the tank. It ends on the highest code whose tank, with vtune held at vdda/2, is at or above the target. Each window takes about 12 clk_logic cycles more than its length for the count to come back. A cold start with no code step takes 13.58 us in the sequence testbench (commit bb27780, counter model, a search of 512 ns and a check of 256 ns), against 12.81 us before the trim (commit 118e773).

## Lock and its loss

The window counter toggles a mark at every window edge. On the clk_count side the edge that sees the mark closes one interval and opens the next, so no clk_count edge is lost between two windows that follow each other. In LOCKED the long windows are chained in this way for as long as the state lasts, and each is counted in eighths of 32 clk_logic cycles whose counts add up to the long count that COUNT reports.

- The first long window within 1 of TARGET asserts lock and drops fll_en.
- From the window after that one, the errors of the long windows (count - TARGET) are summed. Because no count is lost, the sum is the phase that the tank has gained on the target since lock, to within one count.
- Lock clears, lol is set and FLL resumes with fll_en high when one long window is more than 2 off, or when the sum leaves ±2, unless the loss steps the code (see Code steps and FAIL).
- The sum is also checked at the end of every eighth, against the share of TARGET that has passed. After k eighths with n counts it is S + n - k TARGET / 8, where S is the sum at the last window end, and it is held in eighths of a count, so an odd TARGET needs no rounding.

A tank e counts a window off (125 MHz a count at 16 GHz) gains e counts a window on the sum. The counter can hide up to one count, so the sum is certain to leave ±2 only once the tank has gained 3 counts, and the next eighth sees it. An error of e counts a window is therefore caught within 3/e + 1/8 long windows of the step, plus under 0.1 us for the last count to come back into clk_logic, when the sum reads 0 at the step, as it did at every step of the offset case (read from the design on a copy of the bench). A sum of ±1 left by a pull-in after lock moves the bound by 1/e window, earlier for one sign and later for the other. 100 MHz is 0.8 counts, which gives 3.9 windows (8.0 us). With the sum checked at window ends alone, as first built, a step inside a window could take up to 3/e + 1 windows, 4.75 for 100 MHz (failure note on the summed windows). The bound 2/e + 1 of the architecture (Start-up and logic) assumes an exact sum, and it holds here only for errors of 8/7 counts a window or more.

A loss of lock, by the sum or by a single window, is a failed attempt at the code unless lock had passed 16 long windows (32.8 us) after its confirmation. A tank just outside the bank's reach that passes the long window within 1 is confirmed and then lost by the sum, about 19 us later for the 0.245 counts of the reach case (bound 23.2 us), so two such losses step the code (see below). Without this rule it was confirmed and lost again without end (failure note on the lock that repeats beyond the bank's reach).

## Amplitude trim

trim[3:0] sets the tail DAC of vco_core, and peakdet raises amp_high while the base amplitude a side is above its trip. amp_high crosses into clk_logic through two flip-flops. A code whose amplitude trips is too large.

- trim is 15, the largest code, from reset through BIAS, so the oscillator starts at every corner. The bank is at code 8 from reset, restart, enable low and ref_lost onwards, because code 15 at band 0 takes the pair's crest Vbc over 0.4 V at the fast corners.
- The search runs after BIAS with the bank at 8 and vtune held. It is a successive approximation from the top bit down, and each trial code is held for 16 clk_logic cycles (128 ns). A bit is cleared when amp_high is high at the end of its step. The search ends on the largest code that does not trip at band 8, or on 0.
- The check runs after every exit from BAND, the end of the search and each retune after a code step alike, so the amplitude is trimmed at the code that the loop locks on. It reads amp_high after 16 cycles at the present code and then moves one unit at a time, up while amp_high is low and down while it is high, 16 cycles a move. It stops when amp_high changes, keeping the last code that did not trip (a move up that trips is undone at once). It also stops at 0 or 15, which it never passes, and after six moves, since at slow the lock band can lie four units from band 8. The check therefore takes 128 to 896 ns.

trim moves only in RESET, at the end of BIAS and in TRIM, all with ss_en low, so it never changes in lock. It stays out of the ref_lost reset, like bias_en, because the oscillator that clocks the watchdog needs its amplitude, and RESET sets it back to 15 once the reference returns.

With trim_force set in CTRL, RESET loads trim_value, and both the search and the check are skipped. Like band_force, trim_force and trim_value take effect at the next pass through RESET, so they are normally written with restart.

## Code steps and FAIL

Two short windows in a row outside 1 of TARGET/4 step the code by one towards the target, lower when the count is slow. The sequencer then goes back to BAND for 64 cycles with vtune held, without searching, checks the trim at the new code and restarts FLL. A short window resolves 500 MHz a count, so it can pass a tank that the varactor cannot bring within the long window's reach. We therefore also count failed attempts in LOCKED, and a second failed attempt at the same code steps the code in the same way.

- A handover that ends without lock (the first long window in LOCKED not within 1) is a failed attempt (failure note on the handover loop). The step follows the sign of that window.
- A loss of lock before 16 long windows have passed since confirmation is a failed attempt. The step follows the sign of the sum, or of the single window if that window was more than 2 off.
- Once lock has passed 16 long windows, the count of failed attempts at the code is cleared, and a later loss returns to FLL at the same code without counting.

A counter of long windows in lock (5 bits, saturating at 16) gives the 16. Confirmation alone does not clear the count, because a tank just beyond the bank is confirmed on every attempt. A step that would leave codes 0 to 15 enters FAIL. With band_force set the code is never stepped and FLL keeps trying.

## Loss of reference

clk_logic stops with the reference, so the watchdog runs on clk_count. A heartbeat toggles every 8th clk_logic cycle and crosses into clk_count through two flip-flops. After 64 clk_count cycles without an edge, ref_lost rises and resets the sequencer and the window gate asynchronously into RESET, where vtune is held and lock, fll_en and ss_en are low. The reset is released on clk_logic two cycles after the watchdog sees the heartbeat again, and the sequence starts from BIAS.

The heartbeat, bias_en, trim, the lol toggle and the receiving ends of every handshake are reset by rst_n alone. bias_en in particular must stay high through a loss of reference, because the oscillator that clocks the watchdog needs its bias to see the reference return.

## Registers

pready is always high and pslverr always low. Reads outside an access return 0.

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0x0 | CTRL | 0 enable, 1 restart, 2 band_force, 7:4 band_value, 8 trim_force, 15:12 trim_value | 0x1 | read and write, restart reads 0 |
| 0x4 | TARGET | 9:0 count per long window | 128 | read and write |
| 0x8 | STATUS | 0 lock, 1 lol, 2 fail, 3 ref_lost, 6:4 state, 11:8 band, 15:12 trim | 0 | read, write 1 to bit 1 clears lol |
| 0xC | COUNT | 9:0 count of the last window, long or short | 0 | read |

lol is set only when a confirmed lock is lost. While ref_lost is high, STATUS reads lock, fail, state and band as their reset values, since the copy from the stopped clk_logic domain is stale. The trim is held through the loss, so STATUS.trim keeps reading the code in use. STATUS.trim reads 0 after presetn until the first copy arrives, a few clk_logic cycles later. A write of band_force, band_value, trim_force or trim_value takes effect at the next pass through RESET and BIAS, so it is normally written with restart.

## Clock crossings

| Signal | From, to | Crossing |
|---|---|---|
| rst_n | any, each clock | reset synchroniser |
| enable, restart toggle | pclk, clk_logic | two flip-flops, edge detect for restart |
| band_force, band_value, trim_force, trim_value, TARGET | pclk, clk_logic | two flip-flops, taken after two equal samples |
| amp_high | peakdet, clk_logic | two flip-flops |
| window mark, a toggle at each window edge | clk_logic, clk_count | two flip-flops, edge detect |
| window count | clk_count, clk_logic | toggle handshake, zero counts after 32 cycles without a result |
| heartbeat | clk_logic, clk_count | two flip-flops |
| ref_lost | clk_count, clk_logic and pclk | asynchronous reset with synchronous release, two flip-flops |
| lock, fail, state, band, trim, count | clk_logic, pclk | toggle handshake |
| lol event | clk_logic, pclk | toggle through two flip-flops |

The data of both handshakes (window held to count, status snapshot to its pclk copy) is sampled only after its toggle has passed two flip-flops, so those paths are false paths for the flow's timing, as are the first stages of the synchronisers.

## Layout flow

The logic is placed and routed by the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) through `flow/run.sh`, with the project's own config (flow/config.mk) and constraints (flow/txpll_logic.sdc). The flow bench of signoff/txpll.toml runs the script once, and `make logic-flow` runs it by hand into build/flow.

| Clock | Period | Reason |
|---|---|---|
| clk_logic | 8.0 ns | reference / 4 |
| clk_count | 13.333 ns (75 MHz) | follows the free-running tank during band search and the FLL, up to 71.2 MHz at code 0 at fast |
| pclk | 10.0 ns | the APB bus, at most 100 MHz |

The three clocks are declared asynchronous, since every crossing between them passes two flip-flops or a toggle handshake (Clock crossings). rst_n and amp_high are false paths at the input. The APB inputs and outputs take 3 ns of their pclk cycle outside the block, and the controls and status take 1.6 ns of clk_logic (ref_lost 2.6 ns of clk_count). Every clock has 0.1 ns of uncertainty, and the SDC derates cell and wire delays by 5 % (0.95 early, 1.05 late).

The config follows the kit's traps listed by `signoff help closing`. The flow repairs at the slow and fast Liberty corners together (CORNERS = slow fast) with a hold margin of 50 ps. The clock tree's clusters hold at most 8 sinks, as Liberty's fanout limit of 8 binds the tree too. Metal1 to Metal5 take tracks of 0.48 um in x and 0.42 um in y, on the cells' grid, and global routing a layer adjustment of 0.3. With the platform's own tracks the flow took 14.4 min of one thread against about 5 min. Fill uses sg13g2_fill_1 and sg13g2_fill_2 alone, because decaps are clean on this kit only when placed before detailed routing. The core is filled to 25 % at a placement density of 0.5. At 35 % and 0.6 the router took 276 CPU-s against 195, and at 45 % and 0.7 it took 280, so the lower density is kept for CI's CPU at the cost of area.

After the flow the script times the routed block at each corner in an OpenROAD session of its own, with one Liberty file loaded, the extracted parasitics of 6_final.spef, the project's SDC and propagated clocks, because the flow's metrics give one worst slack over both corners. It then runs the kit's KLayout DRC deck (every table of the main deck, without the density rules, which belong to the whole chip, and without the deck's extra rule set) and its antenna deck on 6_final.gds, and check_antennas on the final database. The bench prints the worst setup and hold slack at each corner, the DRC items and the antenna items of the deck plus the nets that check_antennas flags. A missing report, an unparsed slack line, an unfinished deck or a stopped step fails the bench (python/filament/flowreport.py, with its tests in tests/test_flowreport.py).

| Figure | Value |
|---|---|
| Setup slack, slow (1.08 V, 125 C) | 1.243 ns |
| Hold slack, slow | 0.268 ns |
| Setup slack, fast (1.32 V, -40 C) | 3.105 ns |
| Hold slack, fast | 0.051 ns |
| DRC items, kit deck on the final GDS | 0 |
| Antenna items, kit deck on the final GDS, and nets flagged by check_antennas | 0 and 0 |
| Cells, flip-flops | 2,187 cells, 296 sg13g2_dfrbpq_1 |
| Cell area, core, die | 35,927 um2, 127,915 um2, 395.3 um by 395.3 um with the supply rings |

These come from `signoff sim signoff/txpll.toml flow` on the sources of 5eda0b2 (extracted routing, 7.4 CPU-min and 7.1 min of wall time on one thread), and the flow bench of the CI run of 005439d on a clean clone printed the same six figures. The worst setup path at slow runs on clk_logic from the window's count of eighths through the summed-error check into the sequencer's state (window.parts to sequencer.ss_en), and the worst hold at fast, enable_sync to bias_en, sits at the flow's 50 ps margin. The extra rule set of the kit's deck (sg13g2_maximal) was run once by hand on the GDS of the same config at 35 % (the earlier trial) and found no error, but it takes 246 s of its own and is not part of the bench. doc/plots/logic_layout.png shows the routed block (`make logic-layout-plot` after `make logic-flow`, here drawn from the bench's run).

## Tests

| Target | Bench | Checks |
|---|---|---|
| make logic-synth | Yosys read_slang and generic synth | no latch, no multiple driver, log in build/logic/synth.log |
| make logic-reset | benches/logic/reset_tb.sv | prints reset_unknown_outputs, the output bits still x or z after reset, at rest and while each register is read |
| make logic-unit | benches/logic/watchdog_tb.sv | no ref_lost over 50 us with clk_count at exactly half of clk_logic, at nine fixed phases, and ref_lost 64 clk_count cycles after the last heartbeat edge is seen |
| | benches/logic/sequence_tb.sv | trim search and check, band search for nine targets, cold start, lock held 50 us, lol and its clearing, a tank 100 MHz off caught by the summed windows within 3.875 windows and 0.2 us while every long window reads 127 to 129, a loss after 17 long windows in lock that keeps the code and two after short holds that step it, loss and return of the reference, a code step and the check after it, FAIL at both ends of the bank, band_force, trim at 0 and 15, trim_force, enable, register fields, no trim move with ss_en high |
| make logic-bench | benches/logic/logic_tb.sv | the closed loop on the block models, every case below, printed as failures and cases |
| make logic-flow | flow/run.sh | the stock flow, slack at each corner, DRC and antennas on the final GDS (Layout flow) |

make logic-unit runs as part of make test. Both testbenches print each failure and exit non-zero on any.

## Trim in the logic bench

The logic bench drives amp_high from two real-number models. vco_rnm gives the base amplitude a side as

amplitude = amp_trim0_band8_v (1 + amp_slope_per_trim trim) (1 + amp_slope_per_band (band - 8))

and 0 without bias, and peakdet_rnm raises amp_high once the amplitude has been above amp_trip_v for peakdet_settle_ns, so a crossing shorter than that leaves no pulse. The defaults below are provisional tt values and are what `make logic-bench` uses. The model bench fits the first four at its corner from its own runs (the amplitude at the lock band and at band 8 one trim code either side of the held one, and peakdet's trip by bisection) and passes them as plusargs with the other model figures. At tt on 7876dfd it gave 0.0784 V, 0.0978, -0.0342 and 0.1560 V, and the sequencer held trim 9.

| Plusarg | Default | Meaning |
|---|---|---|
| amp_trim0_band8_v | 0.120 | base amplitude a side at trim 0 and band 8, V |
| amp_slope_per_trim | 0.045 | relative amplitude rise per trim unit |
| amp_slope_per_band | -0.01 | relative amplitude change per band code from 8 |
| amp_trip_v | 0.155 | peakdet trip, V |
| peakdet_settle_ns | 40 | peakdet settling |

Every case that locks asserts, at the end of its hold, that the trim output and STATUS.trim equal the largest code whose amplitude at the band of lock does not exceed the trip (0 if every code trips). At every clk_logic cycle the bench also asserts that trim never changes on an edge where ss_en is high before or after. Three cases aim at the trim. They differ from the normal start only in the amplitude and the hold of 2,500 reference cycles.

| Case | Amplitude at trim 0 and band 8 | Search at band 8 | Lock |
|---|---|---|---|
| trim | the plusarg (0.120 V) | 6 | band 6, trim 5, then a restart with trim_force and trim_value 13, which must lock on 13 without entering TRIM |
| trim_low | 0.8 of the plusarg, as at slow | 13 | band 6, trim 12 |
| trim_top | 0.6 of the plusarg | 15 | band 6, trim 15, the check held at its bound |

On commit bb27780 with the defaults, all nine cases passed (failures 0, cases 9) and the reset test read 0 unknown outputs. The normal case locked 13.567 us after reset release, against 12.815 us on commit 59d9ff6 before the trim, within the 20 us of the cold start budget. In code0 the check moved from 6 down to 4 on band 0, and in edge it moved from 6 up to 9 on band 15 and undid the last move, ending on 8. These figures come from the models, with a provisional amplitude fit.

## Loss of lock and unreachable targets in the logic bench

Three cases aim at the lock detection. They run on the tt defaults like the others.

| Case | Run | Pass |
|---|---|---|
| offset | after lock, the tank of every code is moved by one share, 100 MHz at the lock code and fixed vtune, as a supply step would move it, first up and, once lock is back, down again; the pair is repeated with the step at 0, 0.25, 0.5 and 0.75 of a long window after a window edge, and every lock is held for 17 long windows (17,408 reference cycles) before the next step | lock cleared, lol set and FLL within four long windows (8.19 us) of each step, then lock again on the code of the first lock with fail low, and every hold with phase lock |
| harmonic | TARGET on the first harmonic above code 0's tank at vdda/2, 140 (17.5 GHz) with the defaults' 17.194 GHz, reference at 500 MHz | FAIL within 41,000 reference cycles of reset release after at most two locks, every lock cleared within 3/e + 1/8 long windows and 0.1 us for the tank's own error e, then FAIL held |
| reach | reference moved until 32 times it lies 30 MHz above what code 0 reaches inside the pump compliance (548.0 MHz, 17.537 GHz against 17.507 GHz), TARGET 128 | as harmonic |

In harmonic the frequency loop still aims at 32 times the reference, so it drives the tank at code 0 down to the compliance (16.88 GHz). A short window can then read 34 against 35 and hand over, and the long window rejects it. With the varactor at the pump compliance code 0 would reach 17.507 GHz, 7 MHz past 17.5 GHz, so with the defaults the first harmonic beyond that reach is 18 GHz, the target of beyond. reach is the case that the summed windows must catch, because a long window within 1 accepts a tank 0.24 counts short. Its watch of 41,000 reference cycles follows from the rule. The first lock is allowed 12,500 cycles (25 us at 500 MHz, the watch of the earlier build), each of the two locks at most (3/e + 1/8) long windows and 0.1 us (12,983 cycles for e = 0.24), and the relock between them 2,500 cycles for FLL settling, two short windows, HANDOVER and one long window. The offset case holds each lock for 17 long windows, because a step after a shorter hold is a failed attempt at the code, and two of them would step the code.

On commit 3553280 with the defaults, `signoff sim signoff/txpll.toml logic` gave failures 0 and cases 12, with 0 unknown outputs in the reset test. The normal case locked 13.567 us after reset release, as on 9e96d2f. The model bench at tt (`signoff sim signoff/txpll.toml model --corner tt` on commit 4ef4975, whose RTL and normal case are those of 3553280), which runs the normal case with its own fit, gave a cold start of 13.559 us with trim 9, the same as on 07b9918. These figures come from the models.

| Case | Result |
|---|---|
| offset | passed. Lock cleared 2.91, 2.79, 3.16 and 2.79 windows after the steps up and 3.28, 3.78, 3.28 and 3.78 windows after the steps down (5.70 to 7.74 us), the tank 0.803 to 0.804 counts a window off, every long window 127 to 129, every relock on code 6 with fail low |
| harmonic | passed. One handover on code 0, whose long window failed, then two missed short windows stepped the code out of the bank, FAIL 15.96 us (7,980 reference cycles) after reset release, lock never asserted |
| reach | passed. Lock on code 0 at 12.52 us with the tank 0.245 counts a window short, cleared 19.15 us later against a bound of 23.2 us. Lock again at 35.08 us, cleared after 19.85 us, which stepped the code out of the bank. FAIL 54.94 us (30,108 reference cycles) after reset release |

With the bench of commit cd9dd5b, whose offset case steps the tank about 2 us after each relock, the RTL of commit 4ef4975 failed 5 checks in offset. The second loss after such a short hold stepped the code off 6, and the last hold, on code 4, was a false lock (failure note on the lock that repeats beyond the bank's reach).
