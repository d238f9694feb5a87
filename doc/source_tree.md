# Source tree

| Folder | Contents |
|---|---|
| xschem | leaf cells, one xschem schematic a block |
| spice | the top level txpll, the wire estimates that txpll and the vco bench share, the coil model, the presets of every bench by corner, and behavioural blocks kept as design aids outside the signed-off netlist |
| benches | the vco bench, the I/Q benches of the output path (iq) and of the drawn divider alone (iqdiv), the stimulus of the whole IP that the loop and power benches use, the hold bench of the blocks on vtune, the behavioural loop, the circuits of the model bench under benches/model, one bench a block under benches/blocks ([Block benches](block_benches.md)), the configurations of the runs outside CI (crossings, drift, loop starts, loop response) and the header of a deck run by hand at a corner |
| layout | the Magic script of the drawn iqdiv, the step that adds EXTBlock to its resistors, and the script of the pictures of the layouts ([I/Q divider layout](iqdiv_layout.md)) |
| rtl | the start-up logic txpll_logic in SystemVerilog, one module a file ([Start-up logic](logic.md)) |
| flow | the script that takes the start-up logic through the stock OpenROAD flow and times, checks and counts the result, with its config, constraints, track and routing settings and its own timing step ([Start-up logic](logic.md), Layout flow) |
| benches/logic | the reset test, the testbenches of the logic and the logic bench closed around the block models |
| models | real-number models of the blocks around the start-up logic, one module a file |
| python/filament | measurement code, the vco bench post-processing, the coil sizing, the driver of the loop and power benches, the loop model, the model bench, the reporter of the trim-temperature runs and the reader of the flow bench's reports |
| tests | tests of the measurement code and the loop bench driver, with their inputs in tests/cases, and the patches of the deliberate faults in tests/faults |
| signoff | the configurations of the loop (txpll) and of the drawn divider (iqdiv), their locked limits and the pending list |
| doc | datasheet, results in detail, design review, start-up logic, trim sweep, crossings, these notes, plots and the notes of design failures |
| .ci | the CI script `run` and the sampler of the simulator's CPU by bench |

Every target writes its netlists, GDS, logs and waveforms under build/, which git ignores. The plots in doc/plots and the tables of the trim sweep are generated and committed, each with the make target that redraws it.
