# Model parameters from block simulations

The real-number model takes every parameter from ngspice runs of the blocks at the corner and
mismatch sample that signoff gives the command bench. Each deck includes the corner's header and
the cells that signoff supplies ($SIGNOFF_HEADER and $SIGNOFF_NETLIST), so the arrays are their
Magic extractions and the other leaves are schematics. The extraction lives in tcl/model.tcl and
writes the parameter file model.params into the run's folder. Both model benches call it.

## How each parameter is taken

| parameter | deck | method |
|---|---|---|
| cx1 to cx128, cxh | model_caps | AC at 10 kHz. TOP of the extracted seg_caps is driven and each bottom plate returns through its own ammeter, so each group's figure is its whole coupling to TOP, wiring included |
| cy1 to cy8, cyt, cf | model_caps | the same on SUM of the extracted step_caps |
| ctop | model_caps | a unit AC current into TOP of the segment array with its switches and wiring, every bottom on VCM, and the comparator in its compare phase with both loops held at their operating point by 1 GH inductors (as in comp_noise). TOP's whole capacitance less the nine groups |
| buf_offset, buf_gain | buf_error's circuit with its own control section | BUFO at the strobe for codes 0, 1, 8 and 15 of both signs, each a transient from reset. A least-squares line of BUFO - VCM against the move that the measured CY/CF ratios alone give. The intercept is buf_offset and the slope is buf_gain |
| comp_offset | comp_offset, whole, with lines added to its control section | offset_signed_uv plus TOP's move from just before the autozero opens (clock 13.9) to the bench's own read of TOP (clock 21.5). A clipped gain stage (offset_uv 999) fails the run |
| az_pedestal | the same run | TOP at clock 16.8 less TOP at clock 13.9, the step that the autozero release leaves on TOP |
| hold_tau | comp_hold's circuit with its own control section | signed threshold drift referred to TOP and the integral of TOP's departure from its level after the release, for each of the two mirrored frames. The difference of the frames gives the leak time constant, tau = -(integral difference)/(drift difference), and takes out the part of the drift that keeps its sign |
| hold_drift | the same run | the part of the drift common to both frames once the leak is taken out, ((drift 1 + drift 2) + (integral 1 + integral 2)/tau)/2, over the hold that the frames measure (139.7 clocks, 90.5 us at 1.544 MHz) |
| comp_noise | none | written as 0 |
| vcm, vr, noise_seed | environment | SIGNOFF_VCM, SIGNOFF_VR and the sample's seed (1 without mismatch) |

The model counts TOP from its level just before the autozero opens, which is where convert8
reads it for the residue. comp_offset is the stored threshold from that same level, so that
the pedestal moves TOP's residue but not the decision, and nothing is counted twice. The bench's
own offset_signed_uv is referred to TOP as it stands at the bench's read, after the releases,
so the extraction adds TOP's move up to that read. The pedestal is read 2.8 clocks after the
release, the instant from which comp_hold's frames count the drift. A scratch run of
comp_offset's deck at tt_1v20_27 (schematic leaves, extracted arrays), with TOP printed at
eighteen instants, shows why it is read there. TOP falls 8.7 uV at the autozero release, the
acquisition capacitor's release on clock 15 kicks it a further 11 uV down through the
preamplifier, and it is back at -3.3 uV by clock 16.8. From there it rises about 0.6 uV a clock
with TOP at its autozero level, which is the constant drift. The leak of hold_tau goes toward
TOP's level after the release, as the extraction measures it, and hold_drift runs from the
release to the next autozero.

ngspice's meas results carry seven significant digits, so TOP near 0.55 V is read to 0.1 uV,
and az_pedestal and comp_offset come in steps of 0.1 uV.

The bench bodies are read from benches/ at run time, so the model follows any change to buf_error,
comp_offset or comp_hold. Each deck runs on one thread in its own folder with the kit's init file
beside it.

### TOP and the preamplifier's Miller capacitance

ctop comes out near 62 pF at ss_1v08_m40, against about 77 pF for the whole segment array, so
alpha (sum CX over the whole of TOP) is about 0.55 rather than the 0.9 that the budgets assume
(0.62 to 0.65 at ss_1v08_85). So much capacitance with the preamplifier active points to the
input pair's gate-drain capacitance multiplied by the preamplifier's gain, though we have not
split it by device. The transient of comp_offset agrees: its 5 mV step on CX1 moves TOP by 11.8 uV, which puts about
128 pF on TOP. The model's TOP is therefore the small-signal TOP of the circuit near a decision,
where comp_offset is also referred. A residue large enough to saturate the preamplifier sees less
capacitance, which the model does not follow.

## Costs

CPU time of each deck, one thread, single runs by hand and from `signoff sim` (schematic leaves,
extracted arrays):

| deck | ss_1v08_m40, no mismatch | ss_1v08_m40, mismatch samples 1 to 3 |
|---|---|---|
| model_caps | 2.6 s | 1.8 to 3.0 s |
| buffer, 8 transients | 7.6 s (6 codes) | 12.8 to 13.9 s |
| comp_offset | 3.4 s | 4.1 to 4.4 s |
| model levels mode (Icarus) | 8.6 s | about 9 s |
| comp_hold | 41 s | not run |
| convert8 (model_agree, tt_1v20_27) | 1535 s | not run |

The second model_agree runs took 53.7 s (tt_1v20_27) and 47.5 s (ff_1v32_m40) for comp_hold, and
1497 s and 1565 s for convert8, run side by side on a machine loaded to all eight cores.

The comp_hold and convert8 figures of model_agree are wall times of single-thread runs, with the
machine shared by up to seven other ngspice runs.

One model_levels run took 25.7 s of CPU at ss_1v08_m40 without mismatch, and the 40 mismatch
samples there took 1137 s together, 28 s each, while a whole-IP run shared the machine. The 80
runs of sign-off therefore cost about 40 core-minutes, within the one-minute budget a run.

## What is left out

- model_levels leaves out the hold leak and the constant drift (hold_tau 0, hold_drift 0).
  comp_hold costs 41 s a run, which would more than double the bench over its 80 runs. The
  levels mode takes no comparator noise anyway. It takes az_pedestal from its comp_offset run,
  because comp_offset is counted from TOP's level before the release and needs the pedestal
  beside it.
- The buffer is read at four codes of each sign, not all sixteen. The full buf_error took 50 to
  110 s a mismatch sample at ss_1v08_m40 (five samples timed, two at a time). The fit's worst
  residual at the four codes was 15 to 91 uV over the 80 samples, so the buffer's own
  non-linearity is small against half a step, which is about 9.4 mV of buffer error.
- comp_noise is 0 in both benches. The levels mode ignores it, and model_agree compares with a
  transistor transient that carries no noise. The comp_noise bench's figure (12.1 uV at
  ss_1v08_85 in the architecture's scratch run) is not read.
- The drift is split into a leak (hold_tau) and a constant rate (hold_drift), both from one
  search, (5,6,-) and its mirror. Neither is linear in TOP's departure (section Which term is
  short), so both fit that search's large residues better than the small residues of
  segments 0 and 1.
- Each deck draws its own mismatch. The step array in the buffer deck is therefore not the
  instance whose capacitors model_caps reads, and buf_gain carries the difference of two draws
  of the CY/CF ratios. The kit's MIM mismatch is 1% over the square root of the area in square
  microns, 0.075% for one 13.4 um unit, so two draws of a ratio differ by well under 0.1%.

## Results

| run | corner | samples | figures |
|---|---|---|---|
| model_levels | ss_1v08_m40 | none | common_offset_uv 17.6, nonmonotonic 0, level_error_steps 0.102 |
| model_levels | ss_1v08_m40 | 40 | common_offset_uv 8.0 to 28.6, nonmonotonic 0, level_error_steps 0.086 to 0.179 |
| model_levels | ss_1v08_85 | 40 | common_offset_uv 25.6 to 47.0, nonmonotonic 0, level_error_steps 0.088 to 0.191 |
| model_levels with the step_spare_on_bufo fault (a planted fault until its 40-sample rerun proved too slow for CI, note CPU time of the whole-IP benches) | ss_1v08_m40 | none | buf_gain 0.928, level_error_steps 1.16 |
| model_levels with az_pedestal, mended comparator | ss_1v08_m40 | none | common_offset_uv 16.9, nonmonotonic 0, level_error_steps 0.102 (az_pedestal -8.9 uV, offset_signed_uv 8.05) |
| model_levels with az_pedestal, mended comparator, a check of the extraction only | tt_1v20_27 | none | common_offset_uv 6.6, nonmonotonic 0, level_error_steps 0.124 (az_pedestal -3.3 uV, offset_signed_uv 1.26) |

All model_levels figures come from the model on block parameters (schematic leaves, extracted
arrays), from `signoff sim` runs of the bench. Over the 40 samples at ss_1v08_m40 the buffer
offset ranged from -1.15 to 1.79 mV, buf_gain from 0.9981 to 0.9996, and comp_offset from -15.9
to -4.9 uV at TOP. The common offset is comp_offset divided by alpha, so it is about twice the
TOP-referred figure. The three model rows are met at both slow corners, with a margin of more
than three times on the common offset and more than two and a half times on the level error.
The ss_1v08_m40 batch ran on the extraction before its last change (include files read in, one
thread, stricter error checks), which leaves the decks and their figures as they were.

The last two rows are from this branch, where comp_offset is counted from TOP's level before the
release and the pedestal is taken beside it. The batches of 40 samples were not rerun.

A first planted fault tied the step array's spare unit to BUFO. It moved buf_gain from 0.9989 to
0.928 and failed model_level_error (1.16 steps in a scratch clone at ss_1v08_m40 without mismatch,
31 s of CPU). In sign-off it reran that row's 40 samples at both slow corners on one core, about
33 minutes, so it was replaced by az_pmos_half_wide, which moves comp_offset instead and fails the
comp_offset row (note CPU time of the whole-IP benches).

## make levels

`make levels CORNER=ss_1v08_m40` runs model_levels at that corner without mismatch into
build/levels/CORNER and prints the table from the level and parameter files that the run leaves.
A row is one decision level, named by the code whose limit nearest zero it is. The table gives
S, L and V, the code's lower and upper limit in mV, the ideal step of its segment in uV, the
midpoint in mV and the level's error from ideal in steps. A list of convert8's eight inputs
follows, each with its distance from the nearer model level in steps of its segment. At
ss_1v08_m40 the smallest margin was 0.265 step, for (0,9,+), where the 17.6 uV common offset is
0.24 of a 73.5 uV step.

## model_agree

model_agree extracts every parameter above including hold_tau and hold_drift, runs convert8's
deck on the whole IP at the same corner, and runs the model on convert8's eight inputs in codes
mode. The figure is the worst residue difference in steps of the input's segment referred to TOP,
that is 2^(k+1) VR/8160 times the model's alpha, and each input's two residues and two octets are
printed beside it. Every run below is without mismatch, with schematic leaves and extracted
arrays. A step of segment 0 is about 40 uV at TOP (alpha 0.545 at tt_1v20_27, 0.474 at
ff_1v32_m40), so a quarter step there is 10 uV.

### First run, without the pedestal and the constant drift

One run at tt_1v20_27, before az_pedestal and hold_drift were added, on the comparator before its
release mend (the note Comparator, section Mending the releases).

| input | octet, transistors | octet, model | residue, transistors (mV) | residue, model (mV) | error (steps) |
|---|---|---|---|---|---|
| (0,9,+) | 247 | 247 | 0.0452 | -0.0249 | 1.749 |
| (1,4,-) | 106 | 107 | 0.0557 | -0.0320 | 1.094 |
| (2,13,+) | 211 | 210 | 0.0087 | -0.0822 | 0.567 |
| (3,2,-) | 77 | 77 | -0.0587 | -0.1414 | 0.258 |
| (4,11,+) | 180 | 180 | -0.2393 | -0.3430 | 0.162 |
| (5,6,-) | 41 | 41 | -0.4565 | -0.5446 | 0.069 |
| (6,15,+) | 144 | 144 | -1.1603 | -1.3071 | 0.057 |
| (7,6,-) | 9 | 9 | -2.5344 | -2.4135 | 0.024 |

residue_error_steps was 1.75 against 0.25. In segments 0 to 6 the transistors' residue sat 70 to
150 uV above the model's. The model had no term for the pedestal that the autozero release leaves
on TOP (19 uV at tt_1v20_27 in a comp_offset run with its own control section at the time) nor for
the part of comp_hold's drift that keeps its sign in both frames (about 100 uV at tt_1v20_27).

### Second run, with az_pedestal and hold_drift

`signoff sim signoff/measeg.toml model_agree` at tt_1v20_27 and at ff_1v32_m40, one core each,
run side by side. The extraction gave:

| parameter | tt_1v20_27 | ff_1v32_m40 |
|---|---|---|
| az_pedestal | -3.3 uV | -9.8 uV |
| comp_offset, from TOP's level before the release | 0.96 uV | 0.70 uV |
| offset_signed_uv of the bench | 1.26 uV | 4.70 uV |
| hold_tau | 20.4 ms | 8.67 ms |
| hold_drift | 1.14 V/s (94 uV from the release to the last strobe) | 2.37 V/s (195 uV) |
| comp_hold's two frames, threshold drift | 64.1 and 139.4 uV | 122.9 and 295.3 uV |

With the mended comparator the pedestal is small and negative, and the transistors' residues
moved as well (25.4 against 45.2 uV for (0,9,+) at tt_1v20_27).

| input | tt octet, transistors / model | tt residue, transistors / model (mV) | tt error (steps) | ff octet, transistors / model | ff residue, transistors / model (mV) | ff error (steps) |
|---|---|---|---|---|---|---|
| (0,9,+) | 247 / 247 | 0.02538 / 0.06542 | 0.999 | 249 / 251 | 0.02861 / 0.01778 | 0.311 |
| (1,4,-) | 106 / 106 | 0.03581 / 0.05833 | 0.281 | 104 / 104 | 0.00138 / 0.02313 | 0.312 |
| (2,13,+) | 210 / 211 | -0.01108 / 0.00817 | 0.120 | 211 / 211 | 0.09987 / 0.11492 | 0.108 |
| (3,2,-) | 77 / 77 | -0.07843 / -0.05109 | 0.085 | 76 / 76 | 0.02872 / 0.06326 | 0.124 |
| (4,11,+) | 180 / 180 | -0.25905 / -0.25271 | 0.010 | 180 / 180 | -0.09456 / -0.10859 | 0.025 |
| (5,6,-) | 41 / 41 | -0.47646 / -0.45416 | 0.017 | 41 / 41 | -0.33031 / -0.29810 | 0.029 |
| (6,15,+) | 144 / 144 | -1.18177 / -1.21742 | 0.014 | 144 / 144 | -0.63232 / -0.80256 | 0.076 |
| (7,6,-) | 9 / 9 | -2.56183 / -2.32249 | 0.047 | 9 / 9 | -2.19612 / -2.05480 | 0.032 |

residue_error_steps is 0.999 at tt_1v20_27 and 0.312 at ff_1v32_m40, so model_agreement is still
missed at both. The two terms now overshoot. At tt_1v20_27 they add 90 uV to every residue, and
the transistors needed 50 to 84 uV in segments 0, 1 and 3 to 5, and 50 uV for (0,9,+). Segments 2 to 7 agree
within 0.13 step at both corners, and the miss sits in segments 0 and 1. One octet differs at each
corner, by one step in segment 2 at tt_1v20_27 and by two steps in segment 0 at ff_1v32_m40.

### Which term is short

The constant drift is taken from one search, (5,6,-) and its mirror, whose residues are large. We
ran comp_hold's circuit once more by hand with the bottom plates following the search of (0,9,+)
and its mirror instead (v = 8, 12, 10 and 9 on CX1, scratch decks under build/, the same
header and cells as the runs above, about 50 s each). With the same formulas it gives:

| search | corner | threshold drift, two frames | hold_tau | hold_drift |
|---|---|---|---|---|
| (5,6,-) | tt_1v20_27 | 64.1, 139.4 uV | 20.4 ms | 1.14 V/s |
| (0,9,+) | tt_1v20_27 | 70.9, 105.2 uV | 9.7 ms | 0.98 V/s |
| (5,6,-) | ff_1v32_m40 | 122.9, 295.3 uV | 8.7 ms | 2.37 V/s |
| (0,9,+) | ff_1v32_m40 | 134.6, 210.6 uV | 4.1 ms | 1.95 V/s |

TOP itself moved 69.9 and 102.2 uV (tt_1v20_27) in the small search, within 3 uV of the threshold
drift, so the drift sits on TOP and not on the gain stage's input. The part that follows the
residue is about twice as strong, for its departure integral, in the small search as in the large
one, and the common part is 14 to 18% smaller. Neither is linear in TOP's departure, which fits a
drift that follows the preamplifier's output (saturated once the residue is a few millivolts)
rather than TOP itself.

We then scored the model again against the same transistor residues with other hold terms (the
model alone under Icarus on each run's parameter file, no new transistor run).

- With the small search's hold_tau and hold_drift, the worst error fell to 0.53 step at
  tt_1v20_27 ((0,9,+), the model 21 uV high) and rose to 0.36 step at ff_1v32_m40 ((0,9,+), 12 uV
  high).
- With the small search's hold_drift alone, it was 0.68 and 0.70 step.
- With the extracted hold_drift scaled by 0.6 to 1.0 in steps of 0.1, tt_1v20_27 met at 0.6 (0.19
  step) and missed at the rest, and ff_1v32_m40 missed at every scale (0.31 to 1.44 step), with
  (0,9,+) or (1,4,-) taking another code below 1.0.

A scale that holds at only one corner is no model, so we kept the extracted terms. What is short is
the form of the hold terms rather than their size.

The small search also shows how far comp_hold's circuit can take the model. Its deck has the same
bottom plates as convert8's (0,9,+) frame up to the last strobe (slot 10 tries v = 9 on CX1 in
both), so we read TOP there against TOP just before the autozero opens, as convert8 does. At
tt_1v20_27 it gives 37.2 uV, where the whole IP gave 25.4 uV and the model gives -19.5 uV without
pedestal and hold terms, 46.5 uV with the small search's terms and 65.4 uV with the extracted ones.
So the model with its own search's terms sits 9 uV above comp_hold's circuit, and comp_hold's
circuit sits 12 uV above the whole IP. The mean of the two mirrored frames at the last strobe, where
the residues cancel, puts about 4 uV of the 9 uV in the common part and 5 uV in the part that
follows the residue. About 2 uV of the first comes from the model running hold_drift from the
release, while the pedestal already holds the first 2.8 clocks. The 12 uV alone is 0.3 step of segment 0, so no extraction
from comp_hold's circuit can meet the row for (0,9,+) at tt_1v20_27. We did not run model_agree a
third time for that reason. A leak that
follows the preamplifier's output, with its own saturation, is the next step.

tt_1v20_27's (0,9,+) remains 21 uV high even with the terms of its own search, and it is
convert8's first frame after reset. In comp_hold's circuit the order does not matter. The same
small search with its negative frame first gave the same drifts within 0.1 uV (tt_1v20_27, one
more scratch run). Whether the whole IP's first frame drifts like the later ones has not been
checked, and it would take a convert8 run with a frame put in front.

### Attempts and the sign-off run

The row has had three recorded attempts:

1. The model without a pedestal or a constant drift (first run above): 1.75 steps at tt_1v20_27.
2. az_pedestal and hold_drift taken from comp_offset's and comp_hold's circuits (second run above):
   0.999 steps at tt_1v20_27 and 0.312 at ff_1v32_m40.
3. The hold terms taken from comp_hold's circuit driven through the (0,9,+) search instead, scored on
   the model against the same transistor residues (scratch runs, section Which term is short): 0.53
   at tt_1v20_27 and 0.36 at ff_1v32_m40, and no scale of hold_drift met both corners.

The whole `signoff run` of `.ci/run` on a clean clone of commit cd5fac4 ran model_agree at all four
corners on attempt 2: 0.999 at tt_1v20_27, 0.245 at ss_1v08_m40, 0.187 at ss_1v08_85 and 0.312 at
ff_1v32_m40. The row stays open with 0.999 as its worst figure. It needs a hold term that follows the
preamplifier output with its saturation, or a comparator hold near its 50 uV target.

## Failures met

- The AC deck first failed with "indexing a scalar". One AC point gives scalars, and the AC
  vectors are complex, so the figures are taken with real() and no index.
- ctop is read with the comparator's autozero switch closed at DC, as comp_noise does. The
  switch then adds its feedback node to TOP, a few tens of femtofarads at most, because the
  inductor holds that node open at 10 kHz.
- The first hold control section read the threshold before the autozero release and the
  measure failed out of interval. It now reads it at clock 48.8 of each frame, as comp_hold does.
- The first model_agree run at tt_1v20_27 converted nothing and still printed residues.
  measeg_tb.inc names the sequencer as $ROOT/build/rtl/measeg_seq_cosim, and ngspice lowercases
  an included file's lines, so $root named no environment variable and d_cosim loaded no logic.
  The decks now read the project's include files in with $ROOT filled in, and a run fails on any
  ngspice error line, on "Unable to open" and on a co-simulator port mismatch. model_agree also
  requires PCM_VALID to rise on clock 176.
- The same run used every core, because a deck without a control section of its own never set
  num_threads. Each deck's init file now starts with set num_threads=1.
