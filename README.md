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
the extraction). The whole-IP benches make that run take about 40 minutes on eight cores.

Longer runs are make targets of their own. Each writes its table into doc/, failures included, and JOBS
sets the cores it takes (two by default).

| target | what it runs | record |
|---|---|---|
| `make array` | draws both arrays, then the kit's KLayout DRC, netgen LVS against the xschem netlists, capacitance extraction, and the two ratio benches at CORNER | build/array/ |
| `make mc SEEDS=40` | buf_error, comp_offset and comp_step over SEEDS fixed-seed mismatch samples at ss_1v08_m40 and ss_1v08_85 | doc/mc.md |
| `make sweep` | one conversion for each of 18 inputs across the range, both signs, at tt_1v20_27 and ss_1v08_m40 | doc/convert_sweep.md |
| `make crossings` | the blocks' short benches at crossings of the ranges that sign-off does not run | doc/crossings.md |

The project needs the machine's `signoff` command, which judges every row of the specification. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items, signoff/pending, which CI prints at the end.

## Results

Every figure below is from the schematic (no block is drawn yet), from `signoff sim` runs of one bench at
one corner, with the sequencer under d_cosim in the whole-IP benches. The whole `signoff run` of
`.ci/run` on a clean clone gave the same worst figures for every row it judges (see the note CPU time of
the whole-IP benches, Whole run). The limits are the specification's, except the project rows
sampling_instant, comp_hold and the fast and hot conversion.

| figure | tt_1v20_27 | ss_1v08_m40 | ss_1v08_85 | ff_1v32_m40 | limit |
|---|---|---|---|---|---|
| convert8.upper_code_errors | 0 | 0 | 0 | 3 | 0 codes |
| convert8.lower_step_error | 2 | 5 | 4 | 5 | 3 steps |
| convert8.idd_ua | 166 | 153 | 155 | 181 | 420 uA at tt |
| edges6.wrong_codes | 0 | | | | 0 codes at tt |
| slew1.aperture_ns | 71 | 214 | 128 | 151 | within 648 ns |
| comp_step.t_resolve_us | 0.75 | 0.8 | 0.95 | 0.45 | 2.0 us |
| comp_noise.vn_in_uv | 14.8 | 10.6 | 15.8 | 12.3 | 16 uV at ss_1v08_85 |
| az_loop.pm_deg | 91.8 | 92.5 | 95.8 | 90.7 | 60 deg |
| gs_loop.pm_deg | 90.2 | 81.6 | 88.5 | 89.9 | 60 deg |
| buf_loop.pm_deg | 79.2 | 73.6 | 80.4 | 78.0 | 60 deg |
| buf_error.err_mv, worst of 40 samples | | 3.66 | 3.81 | | 6 mV |

At ff, 85 C, convert8 gives 2 and 1 wrong upper codes and lower step errors of 5 and 8 at 1.08 V and
1.32 V, and comp_hold.drift_uv is 351 and 304 uV against the project's 50 uV. The misses come from the
stored threshold drifting while TOP holds (doc/notes, Codes at the outer corners). The 16 kHz stretch
runs of convert8 meet both code rows at the slow corners. Every miss stands in signoff/pending.
