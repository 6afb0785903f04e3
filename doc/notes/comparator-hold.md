# Comparator threshold hold

comp_hold runs two frames on the ff corner at 85 C, one coding convert8's (5,6,-) input and one its
mirror, with TOP driven through a cap_cmim array by the search's own bottom-plate levels. At the end of
each frame the bottoms return to the sampled input, and the change on the gain stage's input G since
the release is referred to TOP by the gain from TOP to G (measured in the same frame with a 50 mV step
on CX1). G holds both what TOP has lost and what G has lost.

| run (schematic) | drift_neg_uv | drift_pos_uv | drift_uv |
|---|---|---|---|
| ff 85 C, 1.08 V | 351 | 276 | 351 |
| ff 85 C, 1.32 V | 300 | 304 | 304 |
| tt_1v20_27, 27 C, 1.2 V | 75 | 185 | 185 |

The project's limit is 50 uV, so the row stays open. At typical the figure is also above the
100 uV that keeps the typical codes within their steps.

## Cause

The drift is gate tunnelling in the preamplifier's input device, not channel leakage of the open
switches. Single-device op runs at ff 85 C show it:

| device and bias | gate current |
|---|---|
| 320 um of the pair's 10u/0.3u PMOS, Vsg 0.35 V, drain at the gate's level | 0.40 nA |
| the same with Vsg 0.15 V | near zero |
| open autozero switch halves, 2u/0.13u, ends at 0.55 V, gates at the rails | 13 pA (PMOS), 1 pA (NMOS) |
| NMOS 1u/1u, gate at 0.55 V, rest at 0 | 54 pA, of the other sign |

On TOP's 18.6 pF, 0.4 nA for 82.9 us is 1.8 mV, and the pair is now four times that width. The current depends on the pair's Vsg and on the
voltage between gate and drain, both of which move during a search: when TOP sits below its autozero
level the preamplifier output rises towards the supply and the drain overlap of the pair pushes
charge into TOP, and the other way round when TOP sits above. The same effect shows in comp_step. Before its
offsets were corrected, the 37 uV step reached TOP as 21 to 117 uV after the 2 us before it.
The plan's hold budget counted only switch leakage.

## Attempts

| attempt | change | run | result |
|---|---|---|---|
| 1 | first leaves, gain-stage reset with its middle at the trip point | scratch hold at ff 85 C, 1.32 V | TOP drifts 8.7 uV/us at the autozero level |
| 2 | an NMOS gate on TOP whose tunnelling current opposes the pair's, 1.7u square | same | 2.9 uV/us at the autozero level, 2.1 uV/us at tt |
| 3 | autozero switch made a T with its middle at VCM, pair doubled for noise, balancing NMOS 2.4u, 2.6u and 3.0u square | comp_hold deck at ff 85 C, 1.32 V | 106/387, 226/292 and 523/84 uV (negative/positive frame) |
| 4 | 2.6u kept | comp_hold, both supplies | 352 and 308 uV |
| 5 | pair doubled again for noise (1280 um), balancing NMOS 2.6u, 3.0u, 3.2u and 3.6u square | scratch comp_hold deck at ff 85 C, 1.32 V | 5/508, 188/376, 300/304 and 581/141 uV |
| 6 | 3.2u kept | comp_hold, both supplies | 351 uV at 1.08 V, 304 uV at 1.32 V |

A single balancing device cannot cancel both frames, since the pair's current follows the output
swing while the balancing gate follows TOP.

A scratch run of the comp_hold deck at ff 85 C and 1.32 V with an ideal diode clamp holding the
preamplifier output below about 0.8 V moved the two frames to 137 and 797 uV. The output swing alone
therefore does not set the drift, and the balancing device was sized for the unclamped swing.

## Conductance, not current

A rerun of the comp_hold deck with TOP saved (scratch, ff 85 C, 1.32 V) shows TOP itself moving by
-287 uV in the (5,6,-) frame and +321 uV in its mirror. Over the hold, TOP sits on average 5.7 mV above
its autozero level in the first frame and 6.7 mV below it in the second, and 54 % of the time within
5 mV of it. The drift therefore follows the sign of that mean offset. TOP behaves as if it had a
conductance of about 11 nS to its autozero level. A constant current can be cancelled by a balancing
gate, but a conductance cannot, since every tunnelling path on TOP draws more current out of TOP as TOP
rises. For 50 uV the conductance has to be below about 2 nS, that is 2 pA per mV of offset.

DC sweeps of the preamplifier with TOP driven (scratch, ff 85 C, 1.32 V) give the parts.

| part | change of the current into TOP |
|---|---|
| 1280 um pair, output switching from 0.69 V to 0.31 V as TOP crosses | about 1.4 nA step |
| 1280 um pair, TOP below its level, tail held by the VCM side | about -10 pA/mV |
| 1280 um pair, TOP above its level | about -5 pA/mV |
| MK, 3.2u square | -3.7 pA/mV |
| a 1280 um PMOS at constant current, bulk at source, drain held at 0 V or 0.3 V | -2.6 or -1.4 pA/mV |

The pair's Vsg changes with TOP because its tail is held by the VCM side, and the output's swing
reaches its drain. A cascode removes the step but not the slope. The last row shows that even a source follower
with a fixed Vsg leaves the drain's part, so both terminals would have to follow TOP.

## Balance across corners

The static gate currents at TOP's level, averaged over the two output states, do not follow each
other across corners.

| corner | pair, 1280 um | MK, 3.2u square |
|---|---|---|
| ff 85 C | 450 pA | 470 pA |
| tt 27 C | 192 pA | 76 pA |
| ss 85 C | 64 pA | 27 pA |
| ss -40 C | 54 pA | 11 pA |
| ff -40 C | 485 pA | 178 pA |

The pair's Vsg rises at the slow corner and in the cold, which holds its current up, while a gate at
0.55 V over grounded terminals falls by a factor of six from ff 85 C to tt 27 C. NMOS and PMOS
candidates of other shapes (10u/0.13u, 1u/1u, terminals at ground) all fell by the same factor. A
balance set for ff 85 C therefore leaves TOP gaining charge at typical, and the rerun at tt_1v20_27
shows TOP rising by 73 and 175 uV in the two frames.

## Attempts to narrow the input

These ran through signoff sim on a private copy of the tree (schematic). Drift is given per frame as
negative/positive, at ff 85 C. MK was scaled with the pair rather than tuned, so the figure to compare
is the spread between the frames.

| attempt | change | comp_hold at 1.08 V | comp_hold at 1.32 V | other rows |
|---|---|---|---|---|
| 7 | pair 40u/2u a side, 20 uA tail, MK 0.5u | 788/1176 | 866/1271 | vn_in_uv 25.9, preamplifier gain 30 dB |
| 8 | 1280 um pair with 160u/0.3u PMOS cascodes on VL2 | 371/2468 | 1555/4876 | VL2 is 0.26 V at ff 85 C, so the cascode sources fall below the output's level |
| 9 | pair 320u/0.3u, 10 uA tail, MK 1.6u | 239/209 | 193/242 | vn_in_uv 22.9, comp_step at ss_1v08_m40 did not resolve |
| 10 | pair 160u/0.3u, 5 uA tail, MK 1.1u | 96/237 | 57/261 | not run |
| 11 | pair 160u/0.3u, 40 uA tail, MK 1.1u | 67/359 | 103/402 | vn_in_uv 23.1, t_resolve 1.95 us at ss_1v08_m40 |
| 12 | pair 320u/0.3u, 40 uA tail, MK 1.6u | 25/371 | 11/415 | vn_in_uv 19.3, t_resolve 1.6 us at ss_1v08_m40 |
| 13 | pair 320u/1.2u, the same gate area as now, MK 1.8u | 190/744 | 246/888 | vn_in_uv 17.2 |

vn_in_uv is comp_noise at ss_1v08_85 against 16. A narrower pair raises the flicker noise of both the
compare phase and the stored level, and at a lower tail current it also loses preamplifier gain and
resolve time. Attempt 13 kept the gate area but put the pair into moderate inversion, whose larger Vsg
raised both the channel's tunnelling and its slope. In attempt 10, an eighth of the width, the spread
only halved. The same rerun at 1.32 V with TOP and G saved gave -41/+205 uV on TOP itself, so G
(the gain-stage input, whose own gate current is referred through a gain of 19) carried the rest, and
MK 1.1u still adds about 0.4 pA/mV.

No attempt met comp_noise and comp_hold together, so the leaf stays as it was (attempt 6).

## What would close it

Sizing alone does not. The noise row needs the present gate area on TOP, and that area on a thin oxide
carries about 11 nS at ff 85 C. The leads are an input whose source and drain both follow TOP, so that
its gate current stays constant and a balance can cancel it, with a balance that tracks the pair across
corners, and a gain-stage input with less gate current on G.

## On the larger unit

With the 13.4 um unit, Ct is near 70 pF (about 55 pF with the fast corner's capacitors). The first cut
on it (note Comparator, section First cut on the larger unit) keeps the pair and MK, with autozero
switch halves four times wider. comp_hold (schematic, signoff sim at each point) gives:

| point | drift_neg_uv | drift_pos_uv | drift_uv | gain_top_to_g |
|---|---|---|---|---|
| tt_1v20_27 | 66.5 | 141.3 | 141.3 | -52.1 |
| ss_1v08_m40 | 34.3 | 50.5 | 50.5 | -54.2 |
| ss_1v08_85 | 36.1 | 64.4 | 64.4 | -39.8 |
| ff_1v32_m40 | 131.3 | 301.0 | 301.0 | -61.9 |
| ff, -40 C, 1.08 V | 120.3 | 283.5 | 283.5 | -63.1 |
| ff, 85 C, 1.08 V | 104.9 | 259.5 | 259.5 | -30.3 |
| ff, 85 C, 1.32 V | 68.1 | 296.8 | 296.8 | -30.1 |

The project's 50 uV is met at ss_1v08_m40 only, so the row stays open.

After the release mend (note Comparator, section Resolve at a crossing), which narrows the autozero
switch's PMOS half on TOP to 5u and puts a dummy with its gate at the supply on G, comp_hold prints
64.1/139.4 uV at tt_1v20_27 and 124.1/249.1 uV at ff, 85 C, 1.08 V (schematic, signoff sim). The other
points were not rerun.

### Gate current of a single device

Op runs of one 10u/0.3u PMOS with m = 128 (bulk at source) at ff 85 C show that the tunnelling
current behaves as two conductances, gate to source and gate to drain, each about 3 nS for the
1280 um at ff 85 C, and about a third of that at ff -40 C. The channel length barely matters: at
Vsg 0.2 V and the drain at the gate's level, L = 0.13, 0.3 and 1 um give 634, 642 and 697 pA. The
current therefore scales with width, and the gate area can be spent on flicker without adding
gate current.

For a follower at constant current (bulk at source, drain held), only the drain's part follows TOP:

| device, 20 or 30 uA | drain | ff 85 C | ff -40 C |
|---|---|---|---|
| PMOS 320u/1.2u | at 0 V | 0.83 pA/mV | 0.45 pA/mV |
| PMOS 1280u/0.3u | at 0 V | 4.0 pA/mV | 1.5 pA/mV |
| NMOS 640u/1.2u | at the supply | 4.0 pA/mV | 1.1 pA/mV |
| NMOS 640u/1.2u | 0.3 V above its source | 1.4 pA/mV | 0.39 pA/mV |

In a pair, by contrast, the TOP-side device's source follows the tail and its drain follows the
output, so the current into TOP steps with the residue's sign.

### Attempts on the larger unit

Attempts 15 to 19 ran through signoff sim on a private copy of the tree (schematic). In 16 to 19
the VCM-side gate is a second held node, CB, of 256 units (the same cap_cmim as the array), reset
through a copy of the autozero switch and released with GSR on clock 13, one clock before the
autozero release. The loop then carries TOP after CB for that clock, so CB's own kT/C is tracked.
Both inputs carry the same devices at the same terminal voltages, so their constant gate currents
cancel at every corner.

| attempt | change | comp_hold | other rows |
|---|---|---|---|
| 14 | first cut on the larger unit, above | 259/297 uV at ff 85 C, 283/301 uV at ff -40 C | comp_noise 13.6 uV, comp_step at most 1.45 us |
| 15 | PMOS followers (320u/1.2u, drain at ground) on TOP and CB, an NMOS pair on their outputs, NMOS level shift from the output to the autozero switch | not run | az_loop dc gain 28 dB: the NMOS pair's output conductance in weak inversion is 0.5 to 1.2 of its current per volt at any length from 0.5 to 8 um |
| 16 | PMOS followers (640u/1.2u, 30 uA, drain at ground, bulk at source) on TOP and CB; the first cut's pair, mirror and output on the follower outputs; an NMOS level shift from the output to the autozero switch, switched on with AZ; CB precharged from a replica follower at VCM - Vsg; NMOS-only T switches, TOP near 0.15 to 0.33 V | 13.1/36.2 uV at ff 85 C, 1.08 V; 8.0/6.3 uV at ff -40 C, 1.32 V | comp_noise 19.8 uV |
| 17 | 16 retuned for noise: followers 60 to 120 uA, pair 1920u/0.45u, 40 uA tail, filtered bias and CB reference lines, larger output capacitor | not rerun | comp_noise 17.3 uV at the first cut's output capacitor, 15.86 to 15.96 uV with 5.4 to 7.4 pF on the output and 60 to 100 pF of added filter MIM, where comp_step prints 99 for both polarities at ss_1v08_85 and the comparator draws 281 uA. It prints 99 with 2.9 pF too: the output clamp had been lowered to near 0 V to keep it off the new, lower autozero level, so the output fell 0.46 V during the 2 us before the step and did not recover within 2 us at a gain near 120 |
| 18 | NMOS followers (640u/1.2u, 30 uA) with drains held 0.3 to 0.45 V above their sources by PMOS followers, pair bulk at the supply, no level shift | not run | comp_noise 22.5 uV |
| 19 | first cut with only CB and its switch added, MK removed | 526/29 uV at ff 85 C, 1.08 V | comp_noise 15.3 uV |

In attempt 16, op runs with TOP and CB forced (hold state, ff 85 C, 1.08 V) give equal currents at
equal levels and a difference of 1.2 pA per mV of residue, the followers' drain part. In the
transient the TOP-side follower's gate current averages 101 and 124 pA over the two frames against
114 pA on CB, as that slope predicts, and CB itself moves 171 uV in each frame. What remains is a
part of about 15 pA that no device current accounts for, and inserting a 0 V source between the
array and TOP moved both frames by about 10 uV (11.4/37.5 against 21.1/28.6 uV with reltol 1e-5). At
this level comp_hold therefore reads to about 10 uV. G carried -17 uV of the 36 uV frame at 85 C,
because the preamplifier's gain at ff 85 C, 1.08 V is lowest there.

Attempt 19 confirms that the twin alone does not help a pair: with the constant parts cancelled,
the part that follows the residue's sign is left whole.

### Follower input within the current budget

Attempts 20 to 25 start from attempt 16 and aim at comp_noise, comp_step and about 200 uA for the
comparator together. They ran through signoff sim on private copies of the tree, with the
preamplifier as a netlist (schematic, segment array from its extraction). In 21 to 24 the
acquisition copy of comp_noise ties CB's reset source to its reference through 1 GH, so that CB is
held as it is at the autozero release. That leaves the reference replica and CB's switch out of the
part held between TOP and CB (about 4.9 uV in root-sum in attempt 16). The loop carries TOP after CB
for the clock between the two releases, and with az_loop's unity at 0.39 MHz (attempt 24,
ss_1v08_m40) it leaves about e^-1.6, or 20 %, of CB's sampled noise untracked, near 2 uV in
root-sum, which these figures do not include.

| attempt | change | comp_hold | other rows |
|---|---|---|---|
| 20 | 16 with a second pair (160u/1u a side, 40 uA tail, 40u/2u NMOS mirror) on the follower outputs driving the autozero switch, the acquisition capacitor on that node, no level shift | not run | comp_noise 25.2 uV with vn_stored 15.1 uV |
| 21 | 16 with the first cut's two-diode output clamp | not run | comp_noise 19.1 uV; comp_step at ss_1v08_85 1.95 us and 99 (polarity A and B), at ss_1v08_m40 1.05 us and 99; idd 226 uA at ss_1v08_85 |
| 22 | 21 with the NB and PB lines decoupled by 30 and 22 pF | not run | comp_noise 18.4 uV |
| 23 | 22 with Ca 274 pF | not run | comp_noise 17.0 uV |
| 24 | 23 with 5.8 pF on the preamplifier output | see below | comp_noise 16.19 uV; az_loop 102 deg at 0.39 MHz (ss_1v08_m40), gs_loop not run; comp_step 99 for both polarities at ss_1v08_85 and tt_1v20_27; 247 uA at tt_1v20_27 |
| 25 | 22 with a high-side output clamp, an 8 x 1u/0.5u PMOS from the output to ground whose gate is the mirror's diode level less an NMOS follower's Vgs | not run | comp_step 1.85 us and 99 (polarity A and B) at ss_1v08_85, 1.05 and 1.9 us at ss_1v08_m40; comp_noise 19.0 uV, since the clamp already conducts at the balance at ss_1v08_85 (preamplifier gain 35.8 against 38.2 dB) |

Attempt 24 in full: the preamplifier of attempt 16 with the first cut's output clamp (a 1u/0.5u
over 2u/2u NMOS diode stack at 1 uA and an 8 x 1u/0.5u NMOS follower), NB decoupled by 30 pF, PB by
22 pF, Ca 274 pF (200 of the 30 um cap_cmim squares) and a 62 um square on the output. comp_hold
(signoff sim at each point, schematic) meets 50 uV everywhere:

| point | drift_neg_uv | drift_pos_uv | drift_uv | gain_top_to_g |
|---|---|---|---|---|
| tt_1v20_27 | 10.7 | 5.3 | 10.7 | -47.4 |
| ss_1v08_m40 | 6.9 | 5.3 | 6.9 | -40.3 |
| ss_1v08_85 | 20.5 | 16.3 | 20.5 | -38.6 |
| ff_1v32_m40 | 24.2 | 11.0 | 24.2 | -56.6 |
| ff, -40 C, 1.08 V | 20.9 | 6.7 | 20.9 | -55.4 |
| ff, 85 C, 1.08 V | 0.5 | 33.5 | 33.5 | -22.0 |
| ff, 85 C, 1.32 V | 1.1 | 34.6 | 34.6 | -24.2 |

The two ff points at 85 C are above the 30 uV aim. Their gain from TOP to G is the lowest, so G's
own share is largest there, as in attempt 16.

In attempt 20 the compare pair's output is in no loop during acquisition, so the gain stage stores
its whole noise at the reset release. The stage behind the switch has to carry the compare output
as well, which a separate pair cannot do.

The noise parts of attempts 21 to 24 are in the note Comparator noise. In short, the level shift and
the switch together stay near kT/Ct (8.6 uV in attempt 24), because the level shift drives the
switch from a low impedance, and the followers and the pair add about 6 uV each.

Polarity B of comp_step fails for a reason that the follower input brings. An ngspice run of the
comp_step deck that signoff wrote for attempt 21 (ss_1v08_85, first pass only, PO, G and GO saved)
shows the output at 0.85 V, the tail's level, while TOP sits 0.3 V low. After the step it returns
to its balance of 0.58 V with a time constant of about 0.45 us (0.71, 0.66, 0.62, 0.60 and 0.585 V
at 0.2, 0.5, 0.9, 1.4 and 1.9 us), and GO crosses GREF only after about 2.2 us, with the first
pass's 65 uV on TOP. At 37 uV the output moves by about 3 mV, so it needs about 4.5 time constants. In the first cut the pair's gate-drain capacitance onto TOP
shortened that recovery. Behind the followers it no longer does, and the output clamp at 0.28 V
covers polarity A only. The output's balance (0.58 V) is TOP's level plus the level shift's Vgs,
90 mV below the mirror's diode level (the pair takes 1.2 mV of input for it), so clamps close to it
on both sides would have to follow the level shift.

### What stands

The committed comparator is still the first cut (attempt 14), because it is the only design that
keeps comp_noise, comp_step and the current together. The row stays open at 301 uV (ff_1v32_m40),
with 50.5 uV its best corner.

The follower input meets the hold at all seven points (attempt 24, at most 34.6 uV), and its balance
holds by construction. At the present Ct it does not keep the other rows within about 200 uA. Its
best noise figure, 16.19 uV in attempt 24, needs 247 uA at tt and an output capacitor that comp_step
does not accept, and with the first cut's output capacitor it reads 18.4 uV. The note Comparator
noise (section Larger Ct) has the follower design closing comp_noise near twice the present Ct. The
directions left at the present Ct are:

- an autozero stage that drives the switch from a high impedance, so that the switch's kT/C divides
  by Ca, while the compare pair's output stays in the loop (attempt 20 shows that a separate pair
  does not do)
- output clamps that follow the output's balance on both sides, or a lower output impedance in the
  compare phase, so that polarity B of comp_step recovers within 2 us (attempt 25's clamp, set from
  the mirror's diode level, already loads the output at the balance at ss_1v08_85 and still leaves
  polarity B unresolved there)
- CB released earlier than one clock before the autozero, which needs a new control from the
  sequencer, so that a slower autozero loop still tracks it
- a shorter hold, which was not run. On the first cut the drift follows the hold time roughly in
  proportion (the Measeg architecture, section Frame timing, has the scaled figures), so 10-clock
  slots would still leave about 190 uV at ff.
