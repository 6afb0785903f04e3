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
| comp_offset | comp_offset, whole | offset_signed_uv. A clipped gain stage (offset_uv 999) fails the run |
| hold_tau | comp_hold's circuit with its own control section | signed threshold drift referred to TOP and the integral of TOP's departure from its autozero level, for each of the two mirrored frames. The difference of the frames gives the leak time constant, tau = -(integral difference)/(drift difference), and takes out the part of the drift that keeps its sign |
| comp_noise | none | written as 0 |
| vcm, vr, noise_seed | environment | SIGNOFF_VCM, SIGNOFF_VR and the sample's seed (1 without mismatch) |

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

The comp_hold and convert8 figures of model_agree are wall times of single-thread runs, with the
machine shared by up to seven other ngspice runs.

One model_levels run took 25.7 s of CPU at ss_1v08_m40 without mismatch, and the 40 mismatch
samples there took 1137 s together, 28 s each, while a whole-IP run shared the machine. The 80
runs of sign-off therefore cost about 40 core-minutes, within the one-minute budget a run.

## What is left out

- model_levels leaves out the hold leak (hold_tau 0). comp_hold costs 41 s a run, which would
  more than double the bench over its 80 runs. The levels mode takes no comparator noise anyway.
- The buffer is read at four codes of each sign, not all sixteen. The full buf_error took 50 to
  110 s a mismatch sample at ss_1v08_m40 (five samples timed, two at a time). The fit's worst
  residual at the four codes was 15 to 91 uV over the 80 samples, so the buffer's own
  non-linearity is small against half a step, which is about 9.4 mV of buffer error.
- comp_noise is 0 in both benches. The levels mode ignores it, and model_agree compares with a
  transistor transient that carries no noise. The comp_noise bench's figure (12.1 uV at
  ss_1v08_85 in the architecture's scratch run) is not read.
- The part of the threshold drift that keeps its sign over both frames (about 43 uV at
  ss_1v08_m40 without mismatch) has no place in the model, which only leaks toward the autozero
  level. hold_tau carries the part that follows the residue.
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
| model_levels with the planted step_spare_on_bufo fault | ss_1v08_m40 | none | buf_gain 0.928, level_error_steps 1.16 |

All model_levels figures come from the model on block parameters (schematic leaves, extracted
arrays), from `signoff sim` runs of the bench. Over the 40 samples at ss_1v08_m40 the buffer
offset ranged from -1.15 to 1.79 mV, buf_gain from 0.9981 to 0.9996, and comp_offset from -15.9
to -4.9 uV at TOP. The common offset is comp_offset divided by alpha, so it is about twice the
TOP-referred figure. The three model rows are met at both slow corners, with a margin of more
than three times on the common offset and more than two and a half times on the level error.
The ss_1v08_m40 batch ran on the extraction before its last change (include files read in, one
thread, stricter error checks), which leaves the decks and their figures as they were.

The planted fault ties the step array's spare unit to BUFO. It moves buf_gain from 0.9989 to
0.928 and fails model_level_error, which its [[fault]] entry names. We ran it in a scratch clone
with the patch applied, at ss_1v08_m40 without mismatch (31 s of CPU). In sign-off the fault
reruns that row's 40 samples at both slow corners, about 40 core-minutes.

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

model_agree extracts every parameter above including hold_tau, runs convert8's deck on the whole
IP at the same corner, and runs the model on convert8's eight inputs in codes mode. The figure is
the worst residue difference in steps of the input's segment referred to TOP, that is
2^(k+1) VR/8160 times the model's alpha, and each input's two residues and two octets are printed
beside it. It was run once, at tt_1v20_27 without mismatch (schematic leaves, extracted arrays).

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

residue_error_steps is 1.75 against 0.25, so model_agreement is missed. In segments 0 to 6 the
transistors' residue sits 70 to 150 uV above the model's. Two parts of TOP's motion are missing
from the model. The autozero release leaves a pedestal of 19 uV on TOP (a comp_offset run with
its own control section at tt_1v20_27), which the model's threshold carries but its TOP does not.
The larger part is the stored-threshold drift that keeps its sign in both of comp_hold's frames,
about 100 uV at tt_1v20_27 (drifts of 66 and 141 uV), which a leak toward the autozero level
cannot stand for. The same drift is why comp_hold misses its row. A model term for a constant
charge rate on TOP, or a hold that meets its target, would close most of the gap. The two octets
that differ are one step apart in segments 1 and 2, where the drift is more than a step.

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
