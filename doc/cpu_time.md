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

With the larger unit and both arrays extracted, `.ci/run` on a clean clone of commit b5ca685, with an
empty HOME and eight cores, took 2624 s (44 minutes; 268 core-minutes of user time) and ended in
SIGNOFF OPEN for measeg and SIGNOFF PASS for both arrays. The spec check took 2537 s of that and the
three planted faults of measeg 52 s. The whole-IP benches, from ngspice's own analysis time in that
run's folders (one thread a run, with up to seven other runs beside it):

| bench | runs | ngspice seconds in all | longest run |
|---|---|---|---|
| convert8 | 8 | 9566 | 1343 |
| edges6 | 1 | 1007 | 1007 |
| slew1 | 4 | 1185 | 301 |

A frame now costs about 2.5 to 2.8 core-minutes, a little more than the first circuit's 2.2, since
the extracted arrays and the parallel switch leaves add nodes. The block benches (80 buf_error and 80
comp_offset samples, comp_hold at eight points, comp_step, the loops and the noise estimate) run from
.control sections, which print no analysis time, and fit beside the convert8 runs. convert8 at a slow
corner, about 22 minutes, sets the floor of the whole run.
