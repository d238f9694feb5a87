# I/Q divider layout

iqdiv is the one drawn block of the IP. It is a master-slave CML divide-by-two of npn13G2, driven straight from the oscillator's base nodes, and its I and Q outputs feed the output buffers, the feedback divider on I and the dummy divider on Q. The layout is 78.6 um by 56.4 um (4435 um2), drawn by the Magic script layout/iqdiv.tcl, which places the kit's devices by coordinates and wires them with straight segments.

![iqdiv layout](plots/iqdiv_layout.png)

The picture is drawn from the GDS by `make layout-plot` (KLayout), on the layout of commit 01378b2.

## Floorplan

The I latch takes the four left columns and the Q latch the four right ones, mirrored about the centre, with a column pitch of 9.5 um. From the top down the block holds:

- the vdda rail on M2 and the four load resistors,
- two output buses a latch on M3, both spanning the latch's four columns,
- the latch row of eight transistors (tracking pair at the outer edge, hold pair towards the centre),
- the cross-coupling channel of four M3 tracks with a vss track between the I pair and the Q pair,
- the clock row of eight transistors, each clock transistor under the latch pair whose emitters it feeds,
- the two clock buses, each spanning the four columns that it drives, 2.4 um apart,
- the two split-tail resistors and the bias diode,
- the four tail mirrors of four 12.5 um fingers each, and the vss rail with its substrate tie.

Every transistor of a kind has the same orientation, so the clock pairs and their tails differ only in position. The npn13G2 devices are the kit's one-emitter cell from sg13g2_pr.gds, read as read-only GDS, and each two-emitter clock transistor of the plan is drawn as two of them, as the schematic is. The hv nMOS and rppd come from the kit's Magic generators.

## Symmetry

A ring of two latches with one inversion cannot be mirrored net for net, because the Q latch follows I while the I latch follows minus Q. The twist sits in the channel, so its cost is made equal on both sides:

- every channel track spans the eight columns, and every riser and tracking-base drop runs to the bottom of the channel, whichever track it serves,
- the p and n tracks of each output pair are neighbours, and a vss track separates the I pair from the Q pair.

Magic's capacitances of the extracted netlist (signoff/iqdiv.toml in the CI run of 01378b2), all wiring to every other net:

| Net | I | Q |
|---|---|---|
| p output | 17.88 fF | 17.87 fF |
| n output | 21.78 fF | 21.55 fF |
| p to n coupling | 7.95 fF | 7.91 fF |
| tracking emitter node | 6.03 fF | 5.92 fF |
| hold emitter node | 5.11 fF | 5.11 fF |
| largest coupling to the other latch's outputs | 0.19 fF | 0.19 fF |

The clock inputs carry 6.46 fF (clk_p) and 6.73 fF (clk_n), 0.71 fF of it between the two, and the block's wiring totals 172.3 fF (signoff's iqdiv.wiring_fF). The clock buses first spanned all eight columns at 1 um apart, which put 10.5 fF on each base node of the oscillator, lowered its base amplitude by 8 % and its frequency by about 0.5 %, and sent the loop bench's vtune search at fast past its passes (CI run of 02576c4). Each bus now spans only the columns it drives, and the two spans are mirror images of each other.

## Build and sign-off

`make layout` runs the script in Magic in a fresh folder and adds the EXTBlock layer over each resistor, which Magic leaves out of the rppd (layout/add_extblock.py), giving build/gds/iqdiv.gds. No GDS is committed. `signoff run signoff/iqdiv.toml` then runs the kit's KLayout DRC deck, Magic's extraction matched by netgen, and the bench of row iq_phase on the extracted netlist. In signoff/txpll.toml iqdiv has the same layout, so every bench of the loop simulates the extracted divider.

The layout fault of the configuration leaves out the via from each hold-base riser to its output bus (tests/faults/iqdiv_dropped_riser_via.patch), and LVS fails on it.

Not checked: antenna rules (signoff does not run them on this kind) and density, which is left to the chip's fill.
