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
| ACQ | logic in | puts the 137 pF acquisition capacitor on the preamplifier output while high |
| STROBE | logic in | latch decides on the rising edge and holds while high |
| DEC | logic out | 1 when TOP is below its autozero level, held while STROBE is high |
| IBC | analog | 10 uA sunk by the bias leaf, taken through a PMOS diode to VDD |
| VDD, VSS | supply | |

Every logic input drives an inverter pair inside its leaf before it reaches a switch gate.

## Design

- Preamplifier. A 1280 um PMOS pair (10u/0.3u, 128 on each side) in weak inversion with its bulk at
  its source, on a 60 uA tail, with an 8u/8u NMOS mirror. Its gain is 36 to 40 dB. A follower clamp
  keeps the output above about 0.3 V. The output carries 2.9 pF, which narrows the compare-phase noise
  band, and the bias line carries 5.5 pF, which keeps the diode's noise off the tail.
- Gate-current balance. A 3.2u square NMOS gate on TOP draws about what the pair's gates pushed into
  TOP at ff 85 C in the first circuit (see the note Comparator threshold hold).
- Autozero switch. Two series CMOS halves, with the middle node pulled to VCM by a small NMOS once
  both halves have opened, so that no open end on TOP sees a rail. The halves are 8u, except the PMOS
  on TOP, which is 5u so that its charge at the release nearly cancels the NMOS's on TOP (section
  Resolve at a crossing). Two 2u halves in series are about 140 kohm at ss -40 C, too slow for the
  70 pF on TOP.
- Acquisition capacitor. 137 pF of cap_cmim (about 2 Ct) on the output through four tgate leaves in
  parallel, until clock 15. Behind a single tgate it falls away below the autozero loop's crossover.
- Gain stage. 1.19 pF coupling and 0.80 pF to ground, so that G moves 0.6 of the preamplifier output
  and stays 0.2 V inside the rails. A 4u/0.13u NMOS input with a cascode and a 10 uA PMOS load, reset
  through a T switch whose middle is held at the replica's trip point while open. A half-size dummy
  on G turns on just after the switch opens and takes back the charge that the switch left there.
- Replica. A copy of the gain stage with its input tied to its output gives GREF, the trip point that
  the latch compares GO against.
- Level shift and latch. NMOS followers move GO and GREF down for a PMOS-input StrongARM, and keep its
  kick off the gain stage. An inverter drives DEC, and a dummy inverter loads the other latch side.

## Results

All figures are schematic, from signoff sim on each bench at each corner, with the 13.4 um unit
(Ct near 70 pF) and the release mend (section Resolve at a crossing). comp_hold at ss_1v08_m40,
ss_1v08_85 and ff_1v32_m40 is from the circuit before the mend and was not rerun.

| figure | tt_1v20_27 | ss_1v08_m40 | ss_1v08_85 | ff_1v32_m40 | limit |
|---|---|---|---|---|---|
| comp_step.t_resolve_us | 1.05 | 1.3 | 1.45 | 0.7 | 2.0 max |
| comp_step.idd_comp_ua, at balance | 132.3 | 118.7 | 122.6 | 145.3 | |
| comp_step.alpha | 0.961 | 0.966 | 0.967 | 0.955 | |
| az_loop.pm_deg | 86.5 | 93.2 | 80.2 | 89.5 | 60 min |
| gs_loop.pm_deg | 88.8 | 79.5 | 86.3 | 89.1 | 60 min |
| comp_noise.vn_in_uv | | | 12.5 | | 16 max |
| comp_hold.drift_uv | 139.4 | 50.5 | 64.4 | 301.0 | 50 max (project) |

comp_step prints the comparator's own supply current as idd_comp_ua. Before the mend, a rerun at
tt_1v20_27 (signoff sim, with the segment array's extraction) printed 132.3 uA and t_resolve_us 1.2.

comp_noise at ss_1v08_85 prints vn_compare_uv 6.1, vn_az_uv 10.8 and vn_stored_uv 1.9. comp_hold also
misses at ff 85 C, 1.08 V (249.1 uV), and before the mend it missed at ff -40 C, 1.08 V (283.5 uV) and
at ff 85 C, 1.32 V (296.8 uV). Both are in the notes Comparator noise and Comparator threshold hold.

With only the unit enlarged, comp_step printed 99 for one polarity at ss_1v08_85 and 1.75 us at
ss_1v08_m40. On 18.6 pF the pair's gate-drain capacitance fed the output back onto TOP, which sped up
the output's recovery from its clamp. On 70 pF it no longer does, so the output settles with the
preamplifier's own time constant (about 0.38 us at a 40 uA tail), and the 60 uA tail shortens it.

comp_step moves the strobe every 50 ns after the step and takes the earliest strobe after which every
decision is right. The step comes 2 us into a state with TOP 0.3 V away, and each polarity has its own
acquisition. The preamplifier's gate current moves TOP during those 2 us, and its output pulls TOP
back through the pair's gate-drain capacitance, so the deck runs three times and corrects the
bottom-plate offsets by a secant search until the overdrive that reaches TOP is 37 uV. It prints that
overdrive (overdrive_a_uv, overdrive_b_uv), which came out between 36.9 and 37.2 uV.

## Residual offset

comp_offset samples VCM on every bottom plate, releases GSR, AZ and ACQ on clocks 13, 14 and 15 and
reads the gain stage's output against GREF two clocks later. A 5 mV step on CX1 then gives the gain
from TOP to that output, and the offset is the move of TOP that would bring the output back to GREF.
It prints offset_signed_uv and its size offset_uv, and 999 when the output is more than 0.3 V from
GREF, where the stage clips. STROBE stays low, so the latch's own offset is left out; referred through
a gain near 3000 it is below a microvolt.

With 40 fixed-seed mismatch samples (signoff sim on signoff/measeg.toml, --samples 40, schematic,
with the release mend of section Resolve at a crossing) it prints:

| corner | offset_signed_uv, smallest | largest | sigma | nominal (no mismatch, scratch probe) |
|---|---|---|---|---|
| ss_1v08_85 | -4.7 | 5.7 | 2.2 | 1.8 |
| ss_1v08_m40 | 4.5 | 11.4 | 1.5 | 8.1 |

Before the mend every sample had the same sign (offset_signed_uv from -29.2 to -3.4 uV, sigma 3.7 uV
at ss_1v08_85 and 2.8 uV at ss_1v08_m40), because most of it was the systematic charge left on TOP
and G at the releases rather than mismatch. Those runs used a private copy of the configuration with
the bench and a row of 150 uV added, before the bench was listed.

## Planted fault

The planted fault gs_reset_on_cascode ties the gain-stage reset switch to the cascode node instead of
the stage output. Applied to a copy of the tree and rebuilt, gs_loop at ss_1v08_m40 printed
pm_deg = -180 (no unity crossing) where the clean tree prints 81.6.

## Resolve at a crossing and under mismatch

make crossings (doc/crossings.md, schematic with the extracted arrays) ran comp_step on the ff corner
moved to 85 C and 1.08 V. With the first cut, polarity B resolved in 0.65 us, but polarity A was still
wrong at 2.0 us (t_resolve_us 99), with the overdrive at TOP measured as 37.2 uV. The same bench met
the row at the four corners (0.8 to 1.45 us) and at the other two crossings. The drift of TOP is about
6 uV over the 2 us compare, too small to account for it.

A probe run of the same deck (comp_step at ff, 85 C, 1.08 V, with PO, G, GO and GREF saved; scratch, not
in the repository) found the cause in the two releases, not in the recovery from the clamp. PO is back
within 0.1 mV of its final value 1 us after the step, so the preamplifier recovers in time.

- The gain-stage reset opens first and its NMOS switch pulls G down by 0.4 mV. GO then sits 25 mV above
  GREF with TOP unchanged, which is about 13 uV referred to TOP.
- The autozero switch opens one clock later and lifts TOP by 35 uV. The bench reads TOP's level just
  before the step, after this release, so the lift counts against polarity A as offset.

Together the comparator's threshold sat about 48 uV below the level that the bench takes as TOP's
autozero level. GO settled 77 mV above GREF before the step, and polarity A's 37 uV moved it only
73 mV down, so every strobe decided wrongly. Polarity B gained the same amount and resolved in
0.65 us. In a conversion this offset is common to every level and stays inside the 150 uV common
offset, but the comp_step row counts it.

### Mending the releases

comp_offset reads the same offset, since its releases fall in the same order and it refers the gain
stage's output to TOP after all three. We used it as the probe: its deck at the four sign-off corners
and the three crossings, without mismatch, with G and TOP saved and the netlist edited in the run
folder (scratch runs of ngspice on the decks that signoff sim wrote, schematic). The table gives
offset_signed_uv. The first cut's TOP moved by +5.9 to +35.6 uV at the autozero release and G by
-0.24 to -0.50 mV at the gain-stage release.

| attempt | change | tt_1v20_27 | ss_1v08_m40 | ss_1v08_85 | ff_1v32_m40 | ff_1v08_85 | ss_mos_fast_rc | ff_mos_slow_rc |
|---|---|---|---|---|---|---|---|---|
| 0 | first cut | -25.5 | -9.7 | -21.9 | -24.9 | -41.4 | -11.1 | -21.7 |
| 1 | dummy on G, 0.5u/0.13u NMOS with drain and source on G, gate one inverter after the reset switch's | -17.9 | -4.8 | -14.8 | -16.4 | -28.7 | -5.0 | -14.8 |
| 2 | MTP, the PMOS half on TOP, 8u to 6u | -12.4 | -0.4 | -10.6 | -11.0 | -25.4 | -0.8 | -9.2 |
| 3 | MTN, the NMOS half on TOP, 8u to 10u | -15.4 | -3.9 | -15.7 | -11.4 | -31.6 | -4.6 | -9.6 |
| 4 | dummy NMOS on TOP, 2u/0.13u, gate on the switch's own NMOS gate | -1.7 | 9.6 | -0.6 | 2.0 | -15.0 | 10.4 | 2.6 |
| 5 | dummy PMOS on TOP, 2u/0.13u, gate falling one inverter after the middle clamp's rises | -6.8 | 5.5 | -4.9 | -5.1 | -19.4 | 5.8 | -3.9 |
| 6 | 1 and 2 | -5.1 | 4.3 | -3.7 | -2.6 | -12.2 | 5.0 | -2.3 |
| 7 | 1 with MTP at 5u | 1.3 | 8.1 | 1.8 | 4.7 | -4.2 | 9.0 | 4.2 |

- The dummy on G tracks its switch, since both are NMOS on the same node. With it, G moves by +0.015 to
  +0.057 mV at the release instead of -0.24 to -0.50 mV, at every corner.
- The lift of TOP does not track so well. It is PMOS charge in excess and grows with temperature (6 uV
  at ss -40 C, 21 uV at ss 85 C, 36 uV at ff 85 C, 1.08 V), six times more at the hot fast corner
  than at the cold slow one, while every lever that was tried moves the hot fast corner at most 1.7
  times as far as the cold slow ones. The cold slow corners therefore go positive before the hot fast
  corner reaches zero. Attempt 7 leaves -4 to +9 uV, which the
  comp_step row tolerates on both sides.
- A dummy pair on TOP turned on after the release would cancel each half's charge at every corner,
  but it would hold an NMOS gate at the supply and a PMOS gate at ground over TOP through the whole
  hold, so it was not tried. The dummies of attempts 4 and 5 were not combined with the one on G.

We kept attempt 7: MTP 5u/0.13u (from 8u), and in the gain stage an inverter (MG5 1u, MG6 0.5u) from
the reset switch's gate to GD and the dummy SD, 0.5u/0.13u, with its drain and source on G and its gate
on GD. GD rises one gate after the reset switch's gate has fallen, so SD's channel takes its charge
from G while G already holds, and SD stays on through the hold. The sequencer's timing and the bench
are unchanged.

With attempt 7 the schematic gives (signoff sim, one run at each point):

| bench | tt_1v20_27 | ss_1v08_m40 | ss_1v08_85 | ff_1v32_m40 | ff_1v08_85 | ss_mos_fast_rc | ff_mos_slow_rc | limit |
|---|---|---|---|---|---|---|---|---|
| comp_step t_resolve_a_us | 0.95 | 0.8 | 1.2 | 0.6 | 1.0 | 0.65 | 0.8 | |
| comp_step t_resolve_b_us | 1.05 | 1.3 | 1.45 | 0.7 | 0.8 | 1.0 | 0.95 | |
| comp_step t_resolve_us | 1.05 | 1.3 | 1.45 | 0.7 | 1.0 | 1.0 | 0.95 | 2.0 max |
| az_loop pm_deg | 86.5 | 93.2 | 80.2 | 89.5 | 87.3 | 92.6 | 89.9 | 60 min |
| gs_loop pm_deg | 88.8 | 79.5 | 86.3 | 89.1 | 89.1 | 77.7 | 89.5 | 60 min |

The crossing figures are those of make crossings (doc/crossings.md), which also met the step
buffer's rows there. The narrower MTP raises the autozero switch's resistance, and az_loop's margin
falls from 116.0 to 93.2 deg at ss_1v08_m40 and from 85.5 to 80.2 deg at ss_1v08_85. comp_noise at
ss_1v08_85 prints vn_in_uv 12.52. comp_offset over 40 samples prints at most 11.4 uV at ss_1v08_m40
and 5.7 uV at ss_1v08_85 (section Residual offset). comp_hold at tt_1v20_27 prints 139.4 uV (64.1 and 139.4 uV in the
two frames, from 66.5 and 141.3), and at ff, 85 C, 1.08 V 249.1 uV (124.1 and 249.1 uV, from 104.9
and 259.5). SD's gate sits at the supply over G through the hold, yet the larger frame falls at both
points, and only the smaller frame at ff 85 C rises. We have not separated SD's part from the
narrower MTP's. comp_hold was not rerun at the other points.

make mc (doc/mc.md) on the first cut left two comp_step samples at ss_1v08_m40 without a figure (sample 14
stopped with a time step too small at 15 us, at the bias input, and sample 37 lost the bottom-plate edges
that its measures time), and the other 78 resolved within 1.25 us (ss_1v08_m40) and 1.9 us (ss_1v08_85).

make mc rerun after the mend (JOBS=3) gives comp_step within 1.4 us at ss_1v08_m40 and 1.55 us at
ss_1v08_85, and comp_offset within 11.4 and 5.7 uV. One sample has no figure. In sample 2 at ss_1v08_m40
the third pass found no bottom-plate edge of polarity B, because the secant search of the second pass
moved polarity B's offset so far that the step no longer crosses the level that times it. It counts as a
failure in the table. The search has no bound on its step yet, and this case has not been fixed.
