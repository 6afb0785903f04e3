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
alpha (sum CX over the whole of TOP) is about 0.55 rather than the 0.9 that the budgets assume.
Most of it is the input pair's gate-drain capacitance multiplied by the preamplifier's gain. The
transient of comp_offset agrees: its 5 mV step on CX1 moves TOP by 11.8 uV, which puts about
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

One model_levels run took 25.7 s of CPU at ss_1v08_m40 without mismatch, and three mismatch
samples took 91 s together, about 30 s each. The 80 runs of sign-off therefore cost about
40 core-minutes, within the one-minute budget a run.

## What is left out

- model_levels leaves out the hold leak (hold_tau 0). comp_hold costs 41 s a run, which would
  more than double the bench over its 80 runs. The levels mode takes no comparator noise anyway.
- The buffer is read at four codes of each sign, not all sixteen. The full buf_error takes 50 to
  110 s a mismatch sample at ss_1v08_m40 (eight of its samples timed). The fit's worst residual
  at those four codes was 18 to 28 uV, so the buffer's own non-linearity is small against the
  0.5 step (about 0.9 mV of buffer error in segment 7).
- comp_noise is 0 in both benches. The levels mode ignores it, and model_agree compares with a
  transistor transient that carries no noise. The comp_noise bench's figure (12.1 uV at
  ss_1v08_85 in the architecture's scratch run) is not read.
- The part of the threshold drift that keeps its sign over both frames (about 43 uV at
  ss_1v08_m40 without mismatch) has no place in the model, which only leaks toward the autozero
  level. hold_tau carries the part that follows the residue.
- Each deck draws its own mismatch. The step array in the buffer deck is therefore not the
  instance whose capacitors model_caps reads, and buf_gain carries the difference of two draws
  of the CY/CF ratio, about 0.05% of a unit's 1% area sigma over the 16-unit bank.

## Results

| run | corner | samples | figures |
|---|---|---|---|
| model_levels | ss_1v08_m40 | none | common_offset_uv 17.6, nonmonotonic 0, level_error_steps 0.102 |
| model_levels | ss_1v08_m40 | 1 to 3 | common_offset_uv 10.5 to 19.9, nonmonotonic 0, level_error_steps 0.087 to 0.144 |
| model_levels with the planted step_spare_on_bufo fault | ss_1v08_m40 | none | buf_gain 0.928, level_error_steps 1.16 |

All model_levels figures come from the model on block parameters (schematic leaves, extracted
arrays). The buffer offset ranged from 0.11 to 1.11 mV and buf_gain from 0.9988 to 0.9995 over
the three samples, and comp_offset from -10.3 to -5.8 uV at TOP. The common offset is
comp_offset divided by alpha, so it is about twice the TOP-referred figure.

The planted fault ties the step array's spare unit to BUFO. It moves buf_gain from 0.9989 to
0.928 and fails model_level_error, which its [[fault]] entry names. We ran it in a scratch clone
with the patch applied, at ss_1v08_m40 without mismatch (31 s of CPU). In sign-off the fault
reruns that row's 40 samples at both slow corners, about 40 core-minutes.

The 40-sample runs at ss_1v08_m40 and ss_1v08_85 have not been made yet, so the three model rows
stay pending with the figures above.

## make levels

`make levels CORNER=ss_1v08_m40` runs model_levels at that corner without mismatch into
build/levels/CORNER and prints the table from the level and parameter files that the run leaves.
A row is one decision level, named by the code whose limit nearest zero it is. The table gives
S, L and V, the code's lower and upper limit in mV, the ideal step of its segment in uV, the
midpoint in mV and the level's error from ideal in steps. A list of convert8's eight inputs
follows, each with its distance from the nearer model level in steps of its segment. At
ss_1v08_m40 the smallest margin was 0.265 step, for (0,9,+), where the 17.6 uV common offset is
0.24 of a 73.5 uV step.

## Failures met

- The AC deck first failed with "indexing a scalar". One AC point gives scalars, and the AC
  vectors are complex, so the figures are taken with real() and no index.
- ctop first read the comparator with its autozero switch closed. That is still the case, but the
  switch only adds its feedback node's few femtofarads, because the inductor holds that node
  open at 10 kHz.
- The first hold control section read the threshold before the autozero release and the
  measure failed out of interval. It now reads it at clock 48.8 of each frame, as comp_hold does.
- convert8 under model_agree failed at first because measeg_tb.inc names the sequencer as
  $ROOT/build/rtl/measeg_seq_cosim, which ngspice takes from the environment. The decks now run
  with ROOT set.
