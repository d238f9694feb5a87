* Presets of every bench by corner, one column a corner in the order of corner_id

.func by_corner(id, tt, slow, fast, slowcold, fasthot, slowbcs, fastwcs)
+ {id == 0 ? tt : id == 1 ? slow : id == 2 ? fast : id == 3 ? slowcold : id == 4 ? fasthot : id == 5 ? slowbcs : id == 6 ? fastwcs : 1e30}

* CODES
* The band and trim codes that the sequencer holds, from the model bench's logic run at the corner
* (band_code_logic and trim_code_logic).
.param preset_band = {by_corner(corner_id, 7, 2, 12, 4, 11, 9, 5)}
.param preset_trim = {by_corner(corner_id, 7, 11, 4, 10, 5, 11, 5)}

* LOCK VTUNE AND C1
* Operating point of vtune and of C1 behind R1. At tt, slow and fast these are where the loop bench's
* free-running passes found 16 GHz at the loop's own step, C1 set apart by the split that vtune takes
* from the sampler in the first half nanosecond, so one pass serves. At the crossings, which the loop
* bench does not run, vtune is where the logic run locks and C1 is vtune.
.param preset_vtune = {by_corner(corner_id, 1.44798, 1.02305, 1.49852, 1.3647, 1.3790, 1.0347, 1.5402)}
.param preset_c1 = {by_corner(corner_id, 1.44780, 1.02265, 1.49873, 1.3647, 1.3790, 1.0347, 1.5402)}

* LOCK PHASE
* Reference edge minus the falling tank crossing at lock, which places the loop bench's start: the level
* that the transistor settling of the runs on 12f084e approached once the model's own tail at the same
* edges was taken out. The loop bench runs at tt, slow and fast alone, so each crossing repeats its
* corner's value.
.param preset_lock_offset_ps = {by_corner(corner_id, -11.5, -14.5, -9.3, -14.5, -9.3, -14.5, -9.3)}

* BASE-NODE DRIVE
* Base amplitude a side at the held codes and lock vtune (the model bench's base_amp_v), and vb's drop
* below vdda (the bias block bench's vb_drop_v), which the benches of iqdiv, the output path and the
* sampler drive in place of the oscillator.
.param preset_amp = {by_corner(corner_id, 0.155, 0.153, 0.151, 0.156, 0.152, 0.155, 0.151)}
.param preset_vbdrop = {by_corner(corner_id, 0.980, 1.102, 0.888, 0.896, 1.068, 1.117, 0.872)}
