# Measeg

Measeg is a mu-255 companding PCM encoder IP for a telephone line-card chip in IHP SG13G2. It codes one
voice channel at 8 kHz into a sign, three segment bits and four step bits from a 1.544 MHz clock, on
sg13_lv devices and cap_cmim capacitors, from the 1.2 V core (1.08 to 1.32 V, -40 to 85 C).

We code by charge redistribution over two arrays, after the two-array encoder of G. Smarandoiu,
"Nonlinear Converters for Pulse-Code-Modulation Systems" (UC Berkeley, 1978), chapter on the
charge-redistribution encoder. A 255-unit binary segment array places the sample in one of eight segments.
A 16-unit step array then searches the sixteen steps of that segment in four binary decisions, through a
step buffer that drives the next segment capacitor CX(j+1). The two arrays never need to match each
other, and the code is monotonic by construction.

```
             600 ohm                TOP
  VIN ---/\/\/---+--[ seg_array: CX1..CX128, CXH ]--+------[ comparator ]---- DEC
                 |   bottom plates to VIN, VCM,     |       preamp (autozeroed onto TOP)
  VCM, VRP, VRN -+   VRP, VRN, BUFO                 |       gain stage, level shift, latch
                                                    |
                     BUFO <--[ step_buffer ]--SUM--[ step_array: CY1..CY8, CYT, CF ]
                                                                          |
  CLK, RST_N --> [ measeg_seq (SystemVerilog) ] --> switch enables, strobe, PCM[7:0], DOUT
```

## Blocks

| block | file | contents |
|---|---|---|
| seg_array | spice/seg_array.sp | CX1 to CX128 (255 Cu of 271 fF, a 13.4 um cap_cmim square) and CXH (Cu/32) on TOP, transmission-gate bottom-plate switches, three and four in parallel on the VIN, VCM and BUFO throws of CX64 and CX128 |
| step_array | spice/step_array.sp | CY1, CY2, CY4, CY8 and CYT (16 Cu) on SUM, switched like the segment array, and CF (16 Cu) from SUM to BUFO |
| step_buffer | spice/step_buffer.sp | two-stage Miller op-amp in the capacitive inverting unity-gain loop through CF, with its reset switch, its output stage sized for CX128 of about 35 pF |
| comparator | spice/comparator.sp | PMOS-input preamp autozeroed onto TOP (Ct near 70 pF) through 8 um switch halves, with 137 pF of switched acquisition capacitance, AC-coupled cascode gain stage with a replica trip point, level shift, StrongARM latch |
| measeg_core | spice/measeg_core.sp | the four blocks and the bias leaf that mirrors IBIAS |
| sequencer | rtl/measeg_seq.sv | the 193-clock frame, run in ngspice as a d_cosim instance under Icarus |
| model | rtl/measeg_model.sv | real-number model of the four analog blocks, driven by the same sequencer in Icarus (benches/model_run.sv), with its parameters taken from block simulations (tcl/model.tcl) |

The leaves are xschem schematics in xschem/. Both capacitor arrays are drawn (layout/arrays.tcl), and every
bench that holds them simulates their extraction. The benches are plain ngspice decks in benches/, and the
Tcl measurement code in tcl/ reads their logs. doc/notes/ keeps a short note on each design problem met
so far, and doc/design_review.rst the review of the plan.

## Set-up and use

Two commands do the whole set-up on a fresh machine of this kind:

```
make convert VIN=0.2113 CORNER=tt_1v20_27
make test
```

`make convert` netlists the leaves, builds the sequencer for d_cosim and runs one conversion of the whole
IP in ngspice through `signoff sim` (about three minutes). VIN is the input's offset from VCM in volts and
CORNER one of tt_1v20_27, ss_1v08_m40, ss_1v08_85 and ff_1v32_m40. It prints S, L, V, the octet, the final
top-plate residue and the ideal code. A VIN beyond 0.3 V in size or an unknown corner is refused before
anything runs.

`make convert` also draws both arrays (Magic, a second or so), since the conversion simulates their
extraction. `make test` runs the tcltest cases of the measurement code, the sequencer's self-checking
bench in Icarus, and then `signoff run` on every configuration in signoff/: measeg.toml for the rows of
the specification, and seg_caps.toml and step_caps.toml for the drawn arrays (DRC, LVS and the ratios of
the extraction). The whole-IP benches, the model benches and the planted faults make that run take about an hour on eight cores (note CPU time of the whole-IP benches).

Longer runs are make targets of their own. Each writes its table into doc/, failures included, and JOBS
sets the cores it takes (two by default).

| target | what it runs | record |
|---|---|---|
| `make array` | draws both arrays, then the kit's KLayout DRC, netgen LVS against the xschem netlists, capacitance extraction, and the two ratio benches at CORNER | build/array/ |
| `make mc SEEDS=40` | buf_error, comp_offset and comp_step over SEEDS fixed-seed mismatch samples at ss_1v08_m40 and ss_1v08_85 | doc/mc.md |
| `make sweep` | one conversion for each of 18 inputs across the range, both signs, at tt_1v20_27 and ss_1v08_m40 | doc/convert_sweep.md |
| `make crossings` | the blocks' short benches at crossings of the ranges that sign-off does not run | doc/crossings.md |
| `make levels CORNER=ss_1v08_m40` | the model's 255 decision levels at CORNER on block parameters without mismatch: S, L, V, lower and upper limit, step, midpoint and error, then the margin of each convert8 input | printed |
| `make snr` | a 0.2 V-peak tone on the real-number model, at 1 kHz over 512 start phases and at 1020 Hz, on one core in about 30 s, with the parameter file PARAMS (tests/cases/model_ideal.params unless given) | doc/snr.md |
| `make flow` | the sequencer through the stock OpenROAD flow with its slow and fast timing and layout checks, about two minutes | printed, doc/notes/sequencer-flow.md |
| `make plots` | the datasheet's curves (needs matplotlib) | doc/*.png |

The logic_flow bench uses OpenROAD-flow-scripts where the machine has it ($FLOW_HOME, platform ihp-sg13g2), and `make plots` needs the Python package matplotlib (`python3 -m pip install matplotlib`), which nothing in CI uses.

The project needs the machine's `signoff` command, which judges every row of the specification. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items, signoff/pending, which CI prints at the end.

## Results

The arrays are drawn and extracted, every other block is simulated from its schematic, and the model
rows come from the real-number model on parameters taken from block simulations at the same corner and
sample. The figures come from the whole `signoff run` of `.ci/run` on a clean clone of commit cd5fac4,
which ended in SIGNOFF OPEN for measeg (22 of 26 spec items passed, every failure on the list of open
items). The clean-clone run of 53a1ea9 printed the same figures, and the comparator's figures at the
input, with the alpha beside each, come from that run. Margin is the distance to the limit at the
worst corner, and rows on the list of open items are marked open.

| figure (row) | tt_1v20_27 | ss_1v08_m40 | ss_1v08_85 | ff_1v32_m40 | limit | worst margin |
|---|---|---|---|---|---|---|
| convert8.upper_code_errors (codes_upper) | 0 | 0 | 0 | 1 (open) | 0 codes | misses by 1 at ff_1v32_m40 |
| convert8.lower_step_error (codes_lower) | 1 | 0 | 1 | 3 | 3 steps | 0 steps at ff_1v32_m40 |
| convert8.idd_ua (supply_current) | 270 |  |  |  | 420 uA at tt | 150 uA |
| edges6.wrong_codes (codes_major_edges) | 0 |  |  |  | 0 codes at tt | met |
| comp_step.t_resolve_us (comp_resolve): 37 uV at TOP beyond its autozero level after a 0.3 V step held 2 us, about 37/alpha at the input | 1.05 (68 uV, alpha 0.545) | 1.3 (67 uV, alpha 0.552) | 1.45 (58 uV, alpha 0.635) | 0.7 (78 uV, alpha 0.474) | 2.0 us for 37 uV | 0.55 us at these overdrives; 37 uV at the input is not run (below) |
| comp_noise.vn_in_uv (comp_noise) at TOP, and its parts referred to the input |  |  | 12.5 at TOP, 14.7 at the input (alpha 0.635) |  | 16 uV at ss_1v08_85 | 1.3 uV at the input |
| buf_error.err_mv, worst of 40 samples (buf_error) |  | 2.07 | 2.31 |  | 6 mV | 3.7 mV |
| buf_loop.pm_deg (buf_stability) | 80.2 | 77.7 | 80.5 | 78.6 | 60 deg | 17.7 deg |
| az_loop.pm_deg (az_stability) | 86.5 | 93.2 | 80.2 | 89.5 | 60 deg | 20.2 deg |
| gs_loop.pm_deg (gs_stability) | 88.8 | 79.5 | 86.3 | 89.1 | 60 deg | 19.5 deg |
| model_levels.common_offset_uv, worst of 40 samples (model_common_offset, model) |  | 23.2 | 12.5 |  | 150 uV | 127 uV |
| model_levels.nonmonotonic, 40 samples (model_monotonic, model) |  | 0 | 0 |  | 0 levels | met |
| model_levels.level_error_steps, worst of 40 samples (model_level_error, model) |  | 0.178 | 0.191 |  | 0.5 step | 0.31 step |
| model_agree.residue_error_steps (model_agreement, model against extracted) | 0.999 (open) | 0.245 | 0.187 | 0.312 (open) | 0.25 step | misses by 0.75 step at tt_1v20_27 |
| logic_tb.failures (logic_bench) | 0 |  |  |  | 0 checks | met |
| logic_reset.unknown_outputs (logic_reset) | 0 |  |  |  | 0 bits | met |
| logic_flow.setup_slack_ns (logic_setup_slack) | 322.3 |  |  |  | 0 ns | 322.3 ns, slow and fast Liberty |
| logic_flow.hold_slack_ns (logic_hold_slack) | 0.109 |  |  |  | 0 ns | 0.109 ns, slow and fast Liberty |
| logic_flow.violations (logic_route) | 0 |  |  |  | 0 | met |
| slew1.aperture_ns (sampling_instant, project) | 152 | 260 | 192 | 152 | within 648 ns | 388 ns |
| comp_offset.offset_uv, worst of 40 samples, at TOP and over each sample's alpha at the input (project) |  | 11.4 at TOP, 20.7 at the input (alpha 0.549) | 5.7 at TOP, 9.1 at the input (alpha 0.626) |  | 150 uV | 129 uV at the input |
| buf_error.settle_us (buf_settle, project) | 0.76 | 1.30 | 1.11 | 0.47 | 2 us | 0.70 us |
| comp_hold.drift_uv at TOP, and about drift/alpha at the input (comp_hold_corners, project) | 139 (open), 256 (alpha 0.545) | 49.7, 90 (alpha 0.552) | 56.8 (open), 89 (alpha 0.635) | 295 (open), 623 (alpha 0.474) | 50 uV at TOP | misses by 245 uV at TOP |

The comparator benches read TOP. While the preamplifier is active, its Miller capacitance lets TOP
follow a small step of the bottom plates, which are the converter's input and where the decision
levels are counted, by only a fraction alpha of it. Alpha is the segment array's share of all the
capacitance on TOP with the comparator in its compare state (model_caps, extracted arrays, schematic
comparator), printed by model_agree at each corner without mismatch and by model_levels for each
mismatch sample. The figures at the input in the table above divide by it, from the same sign-off run
of 53a1ea9, and so are estimates from schematic and extracted figures, not runs at the input:

- comp_noise prints its parts at TOP at ss_1v08_85: compare phase 6.10 uV, frozen autozero charge
  10.77 uV and gain stage 1.89 uV. The first and last are larger at the input by 1/alpha, and the
  autozero charge is the same either way, so the noise at the input is 14.7 uV against 16 (10 for
  the stretch row).
- comp_offset at the input is each sample's offset over that sample's alpha.
- comp_hold's drift at the input is about its drift at TOP over alpha; the sign-off run takes no
  alpha at the three other ff points below, whose figures are at TOP only.
- comp_step counts its 37 uV overdrive at TOP from the autozero level, on the side that the 0.3 V
  step crosses, after the step was held 2 us, which is about 37/alpha at the input. At the input,
  the overdrive is counted from the comparator's threshold after the step, on the side that crosses
  it, and in a conversion the step is held for a whole slot. That case is slower and no project
  bench runs it (signoff/pending), so the margin there is smaller than the 0.55 us shown. A
  37 uV residue on the step's own side, counted from the autozero level, is decided wrongly at most
  corners, because the step moves the stored threshold (last paragraph).

The logic rows come from command benches that no analog corner bears on. The flow times its own slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate.

On the fast corner moved to 85 C (project rows), convert8 gives 0 wrong upper codes and a lower step
error of 1 at both 1.08 V and 1.32 V (met, 2 steps of margin), and comp_hold reads 249 and 265 uV; at
-40 C it reads 281 uV at 1.08 V and 295 uV at 1.32 V (all open, all at TOP). The 16 kHz stretch
meets both code rows at the two slow corners (0 codes, 0 steps). The stretch noise row reads 12.5 uV at TOP, 14.7 uV
at the input (alpha 0.635), against 10 uV and gates nothing.

Each drawn array has its own configuration. Both pass DRC, LVS and their ratio row at the four corners
on the extraction.

The worst level error that the segment array's ratios cause is 15.5% of a half step at ff_1v32_m40
(limit 25%, project row), and the step array's 0.82%. Both configurations ended in SIGNOFF PASS in
the same run, and the planted faults of measeg (five) were all caught.

The sweep, mismatch and crossing records were made by the make targets above. Every input of the
conversion sweep (doc/convert_sweep.md, 18 inputs at tt_1v20_27 and ss_1v08_m40) gives a code, with no
operating-point failure; that sweep predates the comparator's release-offset mend. The mismatch runs of
make mc are in doc/mc.md: buf_error at most 2.31 mV, comp_offset at most 11.4 uV at TOP (the same
worst samples as the sign-off row, 20.7 uV at the input) and comp_step at most 1.55 us (37 uV at TOP,
about 37/alpha at the input) over 40 samples at both slow corners, with one of the 80 comp_step
samples left without a figure by its own secant search. Every short bench holds at the three
crossings of doc/crossings.md. The decision levels on the model are printed by make levels, and
doc/snr.md holds the SNR of a 0.2 V tone on the model. The datasheet is doc/datasheet.md.

What stays open is the comparator's stored threshold. Gate tunnelling in its input pair moves it by
the comp_hold figures of the table, over comp_hold's input sequence. The drift grows with TOP's
excursion, so it is larger after a full-scale sample. comp_hold is unmet and convert8 misses one code
at ff_1v32_m40. An input of source followers on TOP and on a twin capacitor holds the threshold within
35 uV (at TOP) at every point, but at Ct near 70 pF it misses the noise row. The notes Comparator
threshold hold and Codes at the outer corners give every attempt. The same drift keeps the model from agreeing with
the transistors in segments 0 and 1 at tt_1v20_27 and ff_1v32_m40, because it does not follow the
residue linearly (note Model parameters from block simulations, with three recorded attempts).
