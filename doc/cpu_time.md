# CPU time of the whole-IP benches

A frame of the whole IP costs about 2.2 core-minutes in ngspice, a little over twice the one
core-minute that the plan's CPU table assumed. The figures below are ngspice's own analysis time from
schematic runs of `signoff sim` (one thread a run), taken while up to seven other ngspice runs shared
the eight cores, so a quiet machine can be somewhat faster.

| run | corner | frames | ngspice seconds | seconds a frame |
|---|---|---|---|---|
| convert1 (make convert, VIN = 0.2113) | ss_1v08_m40 | 1 | 158 | 158 |
| convert8 | ss_1v08_m40 | 8 | 1041 | 130 |
| convert8 | ss_1v08_85 | 8 | 989 | 124 |
| convert8 | ff_1v32_m40 | 8 | 1184 | 148 |
| convert8 at 3.088 MHz (stretch) | ss_1v08_m40 | 8 | 924 | 116 |
| convert8 at 3.088 MHz (stretch) | ss_1v08_85 | 8 | 949 | 119 |
| edges6 | tt_1v20_27 | 6 | 822 | 137 |
| slew1 | tt_1v20_27 | 2 | 277 | 139 |
| slew1 | ss_1v08_m40 | 2 | 284 | 142 |
| slew1 | ss_1v08_85 | 2 | 289 | 145 |
| slew1 | ff_1v32_m40 | 2 | 316 | 158 |

A frame at the 16 kHz stretch rate costs nearly as much as one at 8 kHz, because the time step is set
by the switch and clock edges rather than by the frame length.

## Sign-off budget

Against the plan's table, `signoff run` now holds these whole-IP runs:

| bench | runs | frames |
|---|---|---|
| convert8, four corners | 4 | 32 |
| convert8 at 3.088 MHz, both slow corners (stretch) | 2 | 16 |
| convert8 at ff, 85 C, both supply ends (project rows) | 2 | 16 |
| edges6, tt_1v20_27 | 1 | 6 |
| slew1, four corners | 4 | 8 |

That is 78 frames, about 170 core-minutes, plus the 80 buf_error mismatch runs (10 to 25 s each), the
comparator benches and the logic bench. The longest single run, convert8 at a slow corner, takes 17 to
20 minutes, which sets the floor of the whole run on eight cores. model_agree adds convert8's eight frames at each corner, 1535 s of ngspice at tt_1v20_27 on a
shared machine, and model_levels about 28 s a mismatch sample (see the note Model parameters from
block simulations).
The convert8 and edges6 benches set `minutes` to 40 and 30, slew1 to 15.

## Whole run

With the model, the logic bench and the sequencer's flow added, `.ci/run` on a clean clone of commit
cd5fac4, with an empty HOME and eight cores, spent 3349 s (56 minutes) on the spec check of measeg, which
ended in SIGNOFF OPEN (22 of 26 items passed, every failure on the list of open items). The whole-IP
benches, from ngspice's own analysis time in that run's folders (one thread a run, with up to seven other
runs beside it):

| bench | runs | ngspice seconds in all | longest run |
|---|---|---|---|
| convert8 | 8 | 9102 | 1259 |
| convert8 inside model_agree | 4 | 4507 | 1161 |
| edges6 | 1 | 922 | 922 |
| slew1 | 4 | 1155 | 295 |

The block benches, the 80 model_levels runs (about 30 s each) and the logic benches fit beside the
whole-IP runs. signoff runs the planted faults side by side with the cores shared out among them, one
core each for five faults. The model fault of that run (step_spare_on_bufo, the step array's spare unit
on BUFO) reran model_level_error over its 40 samples at both slow corners on its one core, so the fault
stage took 2000 s and the whole `.ci/run` about 91 minutes, well above the plan's 40.

That fault was therefore replaced by az_pmos_half_wide (the autozero switch's PMOS half on TOP drawn
50u instead of 5u), which moves comp_offset, the model's common offset, and fails the comp_offset row.
A scratch run at ss_1v08_m40 without mismatch gave offset_signed_uv -700.6 uV and offset_uv 999 (a
clipped gain stage) against 150 uV. Its 80 comp_offset runs take about 5 s each.

With that fault, `.ci/run` on a clean clone of commit 0b2a334 spent 3436 s on the spec check and 293 s
on the five faults, about 65 minutes in all, and exited 0 (measeg SIGNOFF OPEN, 22 of 26 items, every
failure on the list of open items; seg_caps and step_caps SIGNOFF PASS).
