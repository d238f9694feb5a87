# Start-up logic

txpll_logic sequences the start-up of the PLL, searches the capacitor bank, detects lock and its loss, watches the reference and holds the APB registers. It runs in three clock domains: clk_logic (reference / 4, 125 MHz) for the sequencer, clk_count (feedback / 8, 62.5 MHz in lock) for the window counter and the reference watchdog, and pclk for the registers. The generic Yosys synthesis of commit 118e773 has 217 flip-flops and 843 cells, with no latch and no multiple driver.

| File | Module | Domain |
|---|---|---|
| rtl/txpll_logic.sv | top, reset synchronisers, control crossings, bias_en | all |
| rtl/txpll_sequencer.sv | states, band search, FLL code steps, lock detection | clk_logic |
| rtl/txpll_window.sv | window gate, edge counter and its result handshake | clk_logic, clk_count |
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
| BAND | 2 | four long windows | 1 | 0 | 0 | last search bit decided |
| FLL | 3 | 64 cycles, then short windows | 0 | 1 | 0 | a short window within 1 |
| HANDOVER | 4 | 64 cycles | 0 | 1 | 1 | timer |
| LOCKED | 5 | long windows | 0 | 1, 0 once lock | 1 | see below |
| FAIL | 6 | until restart | 1 | 0 | 0 | restart, enable low or reset |

The search tries codes from the top bit down and keeps a bit while the count still reaches TARGET, because a higher code lowers the tank. It ends on the highest code whose tank, with vtune held at vdda/2, is at or above the target. Each window takes about 12 clk_logic cycles more than its length for the count to come back, so a cold start with no code step takes 12.81 us in the sequence testbench (commit 118e773, counter model).

In LOCKED the first long window within 1 of TARGET asserts lock and drops fll_en. Later windows keep watching, and one more than 2 off clears lock, sets lol and returns to FLL with fll_en high.

## Code steps and FAIL

Two short windows in a row outside 1 of TARGET/4 step the code by one towards the target, lower when the count is slow. The sequencer then goes back to BAND for 64 cycles with vtune held, without searching, and restarts FLL. A short window resolves 500 MHz a count, so it can pass a tank that the varactor cannot bring within the long window's reach. We therefore also count a handover that ends without lock (the first long window in LOCKED not within 1) as a failed attempt, and a second failed attempt at the same code steps the code in the same way (failure note on the handover loop). A step that would leave codes 0 to 15 enters FAIL. With band_force set the code is never stepped and FLL keeps trying.

## Loss of reference

clk_logic stops with the reference, so the watchdog runs on clk_count. A heartbeat toggles every 8th clk_logic cycle and crosses into clk_count through two flip-flops. After 64 clk_count cycles without an edge, ref_lost rises and resets the sequencer and the window gate asynchronously into RESET, where vtune is held and lock, fll_en and ss_en are low. The reset is released on clk_logic two cycles after the watchdog sees the heartbeat again, and the sequence starts from BIAS.

The heartbeat, bias_en, the lol toggle and the receiving ends of every handshake are reset by rst_n alone. bias_en in particular must stay high through a loss of reference, because the oscillator that clocks the watchdog needs its bias to see the reference return.

## Registers

pready is always high and pslverr always low. Reads outside an access return 0.

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0x0 | CTRL | 0 enable, 1 restart, 2 band_force, 7:4 band_value | 0x1 | read and write, restart reads 0 |
| 0x4 | TARGET | 9:0 count per long window | 128 | read and write |
| 0x8 | STATUS | 0 lock, 1 lol, 2 fail, 3 ref_lost, 6:4 state, 11:8 band | 0 | read, write 1 to bit 1 clears lol |
| 0xC | COUNT | 9:0 count of the last window, long or short | 0 | read |

lol is set only when a confirmed lock is lost. While ref_lost is high, STATUS reads lock, fail, state and band as their reset values, since the copy from the stopped clk_logic domain is stale. A write of band_force or band_value takes effect at the next pass through BIAS, so it is normally written with restart.

## Clock crossings

| Signal | From, to | Crossing |
|---|---|---|
| rst_n | any, each clock | reset synchroniser |
| enable, restart toggle | pclk, clk_logic | two flip-flops, edge detect for restart |
| band_force, band_value, TARGET | pclk, clk_logic | two flip-flops, taken after two equal samples |
| window gate | clk_logic, clk_count | two flip-flops |
| window count | clk_count, clk_logic | toggle handshake, zero counts after 32 cycles without a result |
| heartbeat | clk_logic, clk_count | two flip-flops |
| ref_lost | clk_count, clk_logic and pclk | asynchronous reset with synchronous release, two flip-flops |
| lock, fail, state, band, count | clk_logic, pclk | toggle handshake |
| lol event | clk_logic, pclk | toggle through two flip-flops |

The data of both handshakes (window held to count, status snapshot to its pclk copy) is sampled only after its toggle has passed two flip-flops, so those paths are false paths for the flow's timing, as are the first stages of the synchronisers.

## Tests

| Target | Bench | Checks |
|---|---|---|
| make logic-synth | Yosys read_slang and generic synth | no latch, no multiple driver, log in build/logic/synth.log |
| make logic-reset | benches/logic/reset_tb.sv | prints reset_unknown_outputs, the output bits still x or z after reset, at rest and while each register is read |
| make logic-unit | benches/logic/watchdog_tb.sv | no ref_lost over 50 us with clk_count at exactly half of clk_logic, at nine fixed phases, and ref_lost 64 clk_count cycles after the last heartbeat edge is seen |
| | benches/logic/sequence_tb.sv | band search for nine targets, cold start, lock held 50 us, lol and its clearing, loss and return of the reference, a code step, FAIL at both ends of the bank, band_force, enable, register fields |

make logic-unit runs as part of make test. Both testbenches print each failure and exit non-zero on any.
