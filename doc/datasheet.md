# Measeg datasheet

Measeg is a mu-255 companding PCM encoder for one voice channel, for a telephone line-card chip in IHP
SG13G2. It samples at 8 kHz from a 1.544 MHz clock and puts out the G.711 mu-law octet of each sample in
parallel and as a serial word. It runs from the 1.2 V core (1.08 to 1.32 V, -40 to 85 C) on sg13_lv
devices and cap_cmim capacitors, and draws 270 uA at the typical corner (convert8 at tt_1v20_27 with the
extracted arrays, in the clean-clone sign-off run of commit cd5fac4).

The encoder works by charge redistribution over two capacitor arrays. A 255-unit binary segment array on
the comparator's input TOP places the sample in one of eight segments, and a 16-unit step array then
searches the sixteen steps of that segment through a step buffer that drives the next segment capacitor.
Every decision level is set by capacitor ratios, so the code is monotonic by construction. The unit
capacitor is 271 fF (a 13.4 um square), which puts about 70 pF on TOP.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V core |
| VIN | analog in | 0.25 to 0.85 V, driven through 600 ohm |
| VCM | analog in | 0.55 V common mode, through 50 ohm, no decoupling inside the IP |
| VRP, VRN | analog in | VCM + 0.3 V and VCM - 0.3 V, through 50 ohm |
| IBIAS | analog in | 10 uA sunk into the IP from a source on VDD |
| CLK | digital in | 1.544 MHz |
| RST_N | digital in | asynchronous reset, low active |
| PCM[7:0] | digital out | octet of the last frame {S, ~L, ~V}, held for one frame |
| PCM_VALID | digital out | high from the first loaded octet on |
| DOUT | digital out | the octet, MSB first, in the first eight clocks of the next frame |
| FSX | digital out | high while DOUT carries the octet |

## Transfer function

The input x is VIN - VCM. With u = VR/8160 = 36.76 uV, the decision levels are those of G.711 mu-law,
D(k, v) = 2^(k+5) + 2^(k+1) v - 33 units for segment k = 0 to 7 and step v = 0 to 15, with the sign level at
zero. The finest step is 73.5 uV (segment 0) and the coarsest 9.41 mV (segment 7). An input of 0.3 V in
size is full scale.

## Frame timing

A frame is 193 clocks (125 us): twelve slots of 16 clocks and one framing clock.

| slot | action |
|---|---|
| 0 to 2 | acquisition, the preamplifier autozeroed onto TOP. The sample is taken when the autozero switch opens on clock 14 of slot 2 |
| 3 | sign |
| 4 to 6 | segment, three binary decisions on the segment array |
| 7 to 10 | step, four binary decisions through the step buffer |
| 11 | the octet is loaded into PCM |

The octet of a frame appears on PCM at clock 0 of slot 11 and is shifted out on DOUT during clocks 0 to 7
of the next frame, with FSX high. The latch strobes on clock 13 of each decision slot, so the comparator
has 7.8 us from the switch make to the strobe.

## Electrical characteristics

Each figure is the worst over the corners named, from the runs named below the table. Views: extracted means the
two capacitor arrays from their Magic extraction with every other device from its schematic, schematic
means the block alone from its schematic, and model means the real-number model on parameters taken from
block simulations at the same corner and sample.

| parameter | condition | limit | value | worst at | margin | view |
|---|---|---|---|---|---|---|
| supply current | tt, whole frames | at most 420 uA | 270 uA | tt_1v20_27 | 150 uA | extracted |
| wrong codes, segments 3 to 7 | eight mid-step inputs, four corners | 0 | 1 (open) | ff_1v32_m40 | misses by 1 | extracted |
| distance from the ideal code, segments 0 to 2 | the same inputs | at most 3 steps | 3 | ff_1v32_m40 | 0 | extracted |
| wrong codes at the segment starts 5, 6, 7 | six inputs a quarter step from each start | 0 | 0 | tt_1v20_27 | met | extracted |
| codes fast and hot | ff, 85 C, 1.08 and 1.32 V | 0 codes, 3 steps | 0 codes, 1 step | both | 2 steps | extracted |
| sampling instant | ramp at 6.4 V/ms through VCM | within 648 ns | 260 ns | ss_1v08_m40 | 388 ns | extracted |
| comparator resolve | 37 uV at TOP beyond its autozero level, about 37/alpha (58 to 78 uV) at the input, after a 0.3 V step held 2 us | at most 2.0 us for 37 uV | 1.45 us | ss_1v08_85, 58 uV at the input (alpha 0.635) | 0.55 us at this overdrive; 37 uV at the input is not run (Limitations) | schematic |
| comparator resolve, mismatch | the same, 40 samples, slow corners | at most 2.0 us | 1.55 us (1 sample failed to simulate) | ss_1v08_85 | 0.45 us | schematic |
| comparator noise | .noise estimate, 1.08 V, 85 C | at most 16 uV rms | 12.5 uV at TOP, 14.7 uV at the input (alpha 0.635) | ss_1v08_85 | 1.3 uV at the input | schematic |
| comparator offset after autozero | 40 samples, slow corners | at most 150 uV | 11.4 uV at TOP, 20.7 uV at the input (alpha 0.549) | ss_1v08_m40 | 129 uV at the input | schematic |
| threshold hold over a frame | comp_hold's input sequence, four corners | target 50 uV at TOP | 295 uV at TOP (open), about 623 uV at the input (alpha 0.474) | ff_1v32_m40 | misses by 245 uV at TOP | schematic |
| buffer error, offset and gain | 40 samples, slow corners | at most 6 mV | 2.31 mV | ss_1v08_85 | 3.7 mV | schematic |
| buffer settling into CX128 | 0.1% of the largest step | at most 2 us | 1.30 us | ss_1v08_m40 | 0.70 us | schematic |
| phase margin, buffer loop | four corners | at least 60 deg | 77.7 deg | ss_1v08_m40 | 17.7 deg | schematic |
| phase margin, autozero loop | four corners | at least 60 deg | 80.2 deg | ss_1v08_85 | 20.2 deg | schematic |
| phase margin, gain-stage loop | four corners | at least 60 deg | 79.5 deg | ss_1v08_m40 | 19.5 deg | schematic |
| common offset after autozero | 40 parameter sets, slow corners | at most 150 uV | 23.2 uV | ss_1v08_m40 | 127 uV | model |
| decision levels out of order | the same | 0 of 255 | 0 | both | met | model |
| level error after the common offset | the same | at most 0.5 step | 0.191 step | ss_1v08_85 | 0.31 step | model |
| model residue against transistors | eight inputs, four corners | at most 0.25 step | 0.999 step (open) | tt_1v20_27 | misses by 0.75 step | model and extracted |
| SNR, 1020 Hz, 0.2 V peak | no mismatch, noise left out | none | 37.27 dB against a fitted tone, 37.07 dB against the applied tone | ss_1v08_m40 | ideal coder 37.27 and 37.08 dB | model |
| 16 kHz sampling (stretch) | 3.088 MHz clock, slow corners | 0 codes, 3 steps | 0 codes, 0 steps | both | met | extracted |
| sequencer self-check, reset | Icarus | 0 failures, 0 unknown bits | 0, 0 | | met | RTL |
| sequencer setup and hold slack | stock OpenROAD flow, slow and fast Liberty, 5% derate | at least 0 ns | 322.3 ns, 0.109 ns | fast for hold | 0.109 ns | routed |
| sequencer routing violations | the same | 0 | 0 | | met | routed |

All figures are from the whole `signoff run` of `.ci/run` on a clean clone of commit cd5fac4, except the
mismatch resolve time (make mc, doc/mc.md) and the SNR (make snr, doc/snr.md, on the parameters that
make levels takes at ss_1v08_m40). The clean-clone run of 53a1ea9 printed the same figures, and the
comparator's figures at the input, with alpha, come from that run (Limitations). The 16 kHz row and
the 10 uV noise row (12.5 uV at TOP, 14.7 uV at the input) are stretch rows and gate nothing.

The corners are tt_1v20_27 (typical, 1.2 V, 27 C), ss_1v08_m40 and ss_1v08_85 (slow, 1.08 V) and
ff_1v32_m40 (fast, 1.32 V, -40 C). Mismatch rows take the 40 fixed-seed samples at both slow corners.

## Curves

The comparator resolving 37 uV at TOP beyond its autozero level after a 0.3 V step held 2 us, both
polarities, at tt_1v20_27 (comp_step, schematic, generated by doc/plots.py from the bench's run folder):

![comparator resolve](comp_resolve.png)

SNR of a 1020 Hz tone against its level on the model (tcl/snr_curve.tcl and doc/plots.py), with the ideal
mu-255 coder beside it:

![SNR against level](snr_level.png)

Error of the 255 decision levels from G.711 on the model at ss_1v08_m40 without mismatch, with its
16.9 uV common offset left in (make levels, doc/plots.py). The row's figure, with that offset taken
out, is 0.102 step here:

![decision-level error](level_error.png)

The drawn arrays, segment array (left) and step array (right), with their dummy rings:

![segment array](seg_caps.png) ![step array](step_caps.png)

## Limitations

- The comparator's stored threshold drifts while TOP holds, mostly from gate tunnelling in the
  preamplifier's input pair: by 139 uV at TOP over comp_hold's input sequence at the typical corner
  and 295 uV on the fast corner (comp_hold, schematic, run of cd5fac4), about 256 and 623 uV at the
  input (alpha 0.545 and 0.474, run of 53a1ea9). The drift grows with TOP's excursion, so it is
  larger after a full-scale sample. The project's 50 uV hold target is not met, and on the fast
  corner at -40 C one of the eight test inputs codes one step low. The notes Comparator threshold
  hold and Codes at the outer corners give every attempt.
- With the preamplifier active, the input pair's gate-drain capacitance times its gain puts about
  60 pF more on TOP, so a small residue of the bottom plates, the converter's input, reaches TOP at
  a fraction alpha of its size rather than the 0.96 that a large step sees (comp_step at
  tt_1v20_27). Alpha is the segment array's share of the capacitance on TOP with the comparator in
  its compare state (model_caps, extracted arrays, schematic comparator): 0.545 at tt_1v20_27,
  0.552 at ss_1v08_m40, 0.635 at ss_1v08_85 and 0.474 at ff_1v32_m40 (model_agree, run of 53a1ea9),
  and 0.535 to 0.565 and 0.622 to 0.645 over the 40 samples of the two slow corners (model_levels,
  the same run). The comparator benches read TOP, so each figure at the input in the table is an
  estimate from the same run, not a run at the input. The offset at the input is each sample's comp_offset
  over that sample's alpha. comp_noise prints its parts at TOP at ss_1v08_85: compare phase
  6.10 uV, frozen autozero charge 10.77 uV and gain stage 1.89 uV. The first and last are larger at
  the input by 1/alpha and the autozero charge is the same either way, so the noise at the input
  is 14.7 uV. The common offset of the model rows is referred to the input already (note Model
  parameters from block simulations).
- comp_step counts its 37 uV overdrive at TOP from the autozero level, on the side that the 0.3 V
  step crosses, after the step was held 2 us, which is about 37/alpha at the input. At the input,
  the overdrive is counted from the comparator's threshold after the step, on the side that
  crosses it, and in a conversion the step is held for a whole slot. That case is resolved more
  slowly and no project bench runs it (listed as open), so the margin is smaller than the 0.55 us
  shown. A 37 uV residue on the step's own side, counted from the autozero level, is decided
  wrongly at most corners, because of the drift in the first item.
- The model agrees with the transistors within a quarter step in segments 2 to 7 but not in
  segments 0 and 1 at tt_1v20_27 and ff_1v32_m40, where the drift above is a large part of a step
  (model_agree in the run of cd5fac4, model against extracted).
- The model's comparator noise term is 0 in every sign-off run, and model_levels also leaves its hold
  terms at 0, so the model rows leave out the comparator's noise and, in the level rows, its drift.
  Both are on the list of open items.
- The sequencer's routed block meets timing and routing checks but is not metal-filled, so the kit's
  density rules are met only at chip level.
- Noise figures are estimates from .noise, because ngspice has no periodic noise analysis.
