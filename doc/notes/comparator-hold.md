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

The project's limit is 50 uV, so the row stays open.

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

## What would close it

We have not found it yet. The leads are a smaller gate area on TOP, which costs flicker noise (see
the note Comparator noise), and a balance that follows the pair's own bias rather than TOP alone.
