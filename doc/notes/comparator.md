# Comparator

The comparator is a PMOS-input preamplifier autozeroed onto TOP, an AC-coupled cascode gain stage
reset to its own trip point, a level shift and a StrongARM latch. spice/comparator.sp holds the block
over three leaves (preamp, gain_stage, latch) and the shared switch leaf for the acquisition
capacitor. A second subcircuit, comparator_loops, brings both feedback loops out as port pairs so that
az_loop and gs_loop can open them, and the acquisition capacitor's node for comp_noise. comparator
closes them.

## Ports

| port | direction | description |
|---|---|---|
| TOP | analog | the segment array's top plate, the preamplifier's inverting input |
| VCM | analog | 0.55 V reference, the preamplifier's other input and the hold level of the switch middles |
| AZ | logic in | autozero switch, preamplifier output to TOP, closed while high |
| GSR | logic in | gain-stage reset, closed while high |
| ACQ | logic in | puts the 164 pF acquisition capacitor on the preamplifier output while high |
| STROBE | logic in | latch decides on the rising edge and holds while high |
| DEC | logic out | 1 when TOP is below its autozero level, held while STROBE is high |
| IBC | analog | 10 uA sunk by the bias leaf, taken through a PMOS diode to VDD |
| VDD, VSS | supply | |

Every logic input drives an inverter pair inside its leaf before it reaches a switch gate.

## Design

- Preamplifier. A 1280 um PMOS pair (10u/0.3u, 128 on each side) in weak inversion with its bulk at
  its source, on a 40 uA tail, with an 8u/8u NMOS mirror. Its gain is 36 to 40 dB. A follower clamp
  keeps the output above about 0.3 V. The output carries 2.9 pF, which narrows the compare-phase noise
  band, and the bias line carries 5.5 pF, which keeps the diode's noise off the tail.
- Gate-current balance. A 3.2u square NMOS gate on TOP draws about what the pair's gates push into
  TOP at ff 85 C (see the note Comparator threshold hold).
- Autozero switch. Two series CMOS halves (2u each side), with the middle node pulled to VCM by a
  small NMOS once both halves have opened, so that no open end on TOP sees a rail.
- Acquisition capacitor. 164 pF of cap_cmim on the output through the tgate leaf, until clock 15.
- Gain stage. 1.19 pF coupling and 0.80 pF to ground, so that G moves 0.6 of the preamplifier output
  and stays 0.2 V inside the rails. A 4u/0.13u NMOS input with a cascode and a 10 uA PMOS load, reset
  through a T switch whose middle is held at the replica's trip point while open.
- Replica. A copy of the gain stage with its input tied to its output gives GREF, the trip point that
  the latch compares GO against.
- Level shift and latch. NMOS followers move GO and GREF down for a PMOS-input StrongARM, and keep its
  kick off the gain stage. An inverter drives DEC, and a dummy inverter loads the other latch side.

## Results

All figures are schematic, from signoff sim on each bench at each corner.

| figure | tt_1v20_27 | ss_1v08_m40 | ss_1v08_85 | ff_1v32_m40 | limit |
|---|---|---|---|---|---|
| comp_step.t_resolve_us | 0.75 | 0.8 | 0.95 | 0.45 | 2.0 max |
| comp_step.idd_ua, at balance | 110.8 | 100.8 | 102.6 | 121.9 | |
| comp_step.alpha | 0.868 | 0.885 | 0.882 | 0.851 | |
| az_loop.pm_deg | 91.8 | 92.5 | 95.8 | 90.7 | 60 min |
| gs_loop.pm_deg | 90.2 | 81.6 | 88.5 | 89.9 | 60 min |
| comp_noise.vn_in_uv | 14.8 | 10.6 | 15.8 | 12.3 | 16 max at ss_1v08_85 |

comp_hold on the ff corner at 85 C prints drift_uv = 351 uV at 1.08 V and 304 uV at 1.32 V against
the project's 50 uV, and 185 uV at tt_1v20_27 (27 C, 1.2 V). The noise parts and that miss are in the notes Comparator noise and Comparator
threshold hold. Alpha is below the plan's 0.9 because the pair was widened for noise.

comp_step moves the strobe every 50 ns after the step and takes the earliest strobe after which every
decision is right. The step comes 2 us into a state with TOP 0.3 V away, and each polarity has its own
acquisition. The preamplifier's gate current moves TOP during those 2 us, and its output pulls TOP
back through the pair's gate-drain capacitance, so the deck runs three times and corrects the
bottom-plate offsets by a secant search until the overdrive that reaches TOP is 37 uV. It prints that
overdrive (overdrive_a_uv, overdrive_b_uv), which came out between 36.8 and 37.1 uV.

## First cut on the larger unit

The first cut on the 13.4 um unit (Ct near 70 pF) keeps the circuit above with four changes: autozero
switch halves of 8u instead of 2u, an acquisition capacitor of 137 pF (about 2 Ct) instead of 164 pF,
four tgate switches in parallel onto it instead of one, and a 60 uA tail instead of 40 uA. The threshold
hold is not addressed yet. Figures are schematic, from signoff sim on each bench.

| figure | tt_1v20_27 | ss_1v08_m40 | ss_1v08_85 | ff_1v32_m40 | limit |
|---|---|---|---|---|---|
| comp_step.t_resolve_us | 1.15 | 1.15 | 1.45 | 0.75 | 2.0 max |
| az_loop.pm_deg | 87.6 | 116.0 | 85.5 | 90.0 | 60 min |
| gs_loop.pm_deg | 88.8 | 79.4 | 86.3 | 89.1 | 60 min |
| comp_noise.vn_in_uv | | | 13.6 | | 16 max |

comp_hold on the ff corner at 85 C prints 259 uV at 1.08 V and 297 uV at 1.32 V, against the project's
50 uV.

With only the unit enlarged, comp_step printed 99 for one polarity at ss_1v08_85 and 1.75 us at
ss_1v08_m40. On 70 pF the pair's gate-drain capacitance no longer feeds the output back onto TOP, which
had sped up the output's recovery from its clamp, so the output now settles with the preamplifier's
own time constant (about 0.38 us). The 60 uA tail shortens it. An 80 uA tail gave 1.15 us at ss_1v08_85
but 15.9 uV of noise.

One tgate onto the acquisition capacitor falls away near 100 kHz, below the autozero loop's crossover,
so the loop's noise held on TOP rose to 12.7 uV (vn_in_uv 14.5). Four in parallel gave 12.2 uV.

## Planted fault

The planted fault gs_reset_on_cascode ties the gain-stage reset switch to the cascode node instead of
the stage output. Applied to a copy of the tree and rebuilt, gs_loop at ss_1v08_m40 printed
pm_deg = -180 (no unity crossing) where the clean tree prints 81.6.
