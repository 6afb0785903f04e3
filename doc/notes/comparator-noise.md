# Comparator noise

comp_noise prints vn_in_uv, the root-sum of three parts referred to TOP, each integrated from 2 kHz.
At ss_1v08_85 (schematic) it gives 15.8 uV against the specification's 16 uV, which meets the row with
little margin. The stretch goal of 10 uV is missed.

| part | ss_1v08_85 | tt_1v20_27 | ss_1v08_m40 | ff_1v32_m40 |
|---|---|---|---|---|
| vn_compare_uv | 4.7 | 3.2 | 3.2 | 2.3 |
| vn_az_uv | 14.9 | 14.4 | 10.0 | 12.1 |
| vn_stored_uv | 2.1 | 1.4 | 1.4 | 1.0 |
| vn_in_uv | 15.8 | 14.8 | 10.6 | 12.3 |
| vn_sample_uv (apart) | 13.9 | 7.6 | 14.9 | 4.4 |

The row is judged at ss_1v08_85 only. The other columns are from the same deck, for reference.

## Integration band

The compare-phase part and the stored part are band-limited by the preamplifier and the gain stage.
The part held on TOP is limited by the autozero loop (unity gain near 0.5 MHz) and by the autozero
switch into the 18.6 pF on TOP. Above 10 MHz, .noise still shows a flat floor at TOP that comes in
through capacitances (the pair's gate, the array's bottom plates), and integrating it to 1 GHz
doubles vn_az_uv and quadruples vn_sample_uv. That part moves TOP's voltage but carries no charge
through the open switch, so it is not held. We integrate every part from 2 kHz to 10 MHz.

## What sets vn_az_uv

With the preamplifier output tied to TOP through the switch resistance R, and a capacitance Ca on the
output, the switch's own thermal noise leaves kT Ca / (Ct (Ct + Ca)) on TOP (Ct is TOP's 18.6 pF),
whatever R and the preamplifier's gm are. The amplifier's own part falls as n_f kT / (Ct + Ca). The
acquisition capacitor therefore trades one for the other. The sum falls with Ca only while n_f is
above 1, and tends to kT/Ct, 16 uV at 85 C. The plan's figure of about 10 uV left the switch out.

Flicker noise of the input pair is the other large term. In attempt 5 it was 6 uV per device at
96 um2 each, larger than the pair's thermal part.

## Attempts

All runs are comp_noise at ss_1v08_85, schematic.

| attempt | change | vn_compare_uv | vn_az_uv | vn_in_uv |
|---|---|---|---|---|
| 1 | first leaves, integrated to 1 GHz | 17.0 | 29.3 | 34.0 |
| 2 | band 2 kHz to 10 MHz, as above | 16.7 | 18.2 | 24.9 |
| 3 | 2.9 pF on the preamplifier output | 11.1 | 18.4 | 21.7 |
| 4 | mirror 8u/8u for lower gm and flicker | 9.1 | 17.6 | 19.9 |
| 5 | 6 pF on the output, Ca 164 pF | 7.8 | 17.1 | 18.9 |
| 6 | pair doubled to 640 um, Ca back to 82 pF | 5.4 | 16.4 | 17.5 |
| 7 | output back to 2.9 pF | 6.4 | 16.3 | 17.6 |
| 8 | pair 960 um, Ca 123 pF | 5.3 | 15.5 | 16.5 |
| 9 | pair 1280 um, Ca 164 pF | 4.7 | 15.2 | 16.0 |
| 10 | bias diode decoupled with 5.5 pF instead of 0.6 pF | 4.7 | 14.9 | 15.8 |
| 11 | gate-current balance 3.2u square, kept (comp_noise through signoff) | 4.7 | 14.9 | 15.8 |

Attempt 7 gave up 0.1 uV to get back resolve time: with 6 pF, comp_step at ss_1v08_m40 printed 99
for one polarity, because the output recovers from near the supply too slowly. Without the
acquisition capacitor vn_az_uv was 23.6 uV (attempt 6 with ACQ held open). Attempts 8 to 10 were
scratch runs of the same deck. Attempt 9 costs alpha, 0.93 to 0.88, and doubles the pair's gate
current on TOP. The bias diode's noise reached TOP through the tail until its line was decoupled
(attempt 10).

## Margin

The row is met by 0.2 uV, and most of what is left is the part held on TOP. The switch floor above
leaves little room, so further gains come from a lower noise factor of the pair (more width, at a cost
in alpha and gate current) or from a larger acquisition capacitor.

## On the larger unit

With Ct near 70 pF the switch's floor kT Ca / (Ct (Ct + Ca)) falls to about 7 uV at 85 C. All runs
are comp_noise at ss_1v08_85 (schematic).

| attempt | change | vn_compare_uv | vn_az_uv | vn_stored_uv | vn_in_uv |
|---|---|---|---|---|---|
| 12 | unit enlarged only | 6.6 | 9.9 | 2.1 | 12.1 |
| 13 | autozero switch halves 8u, Ca 137 pF behind one tgate | 6.6 | 12.7 | 2.1 | 14.5 |
| 14 | the same behind four tgates in parallel | 6.6 | 12.2 | 2.1 | 14.0 |
| 15 | tail 80 uA | 8.4 | 13.3 | 2.1 | 15.9 |
| 16 | tail 60 uA, kept (first cut) | 6.3 | 11.9 | 1.9 | 13.6 |

Behind one tgate the acquisition capacitor falls away near 100 kHz, below the autozero loop's
crossover, once the wider switch has raised that crossover from 0.13 to 1.5 MHz (az_loop at
ss_1v08_m40), and the loop's own noise on TOP rises. At 80 uA the noise rose instead of falling
(not analysed further), so 60 uA was kept for the resolve time (note Comparator).

The designs tried for the threshold hold (note Comparator threshold hold) add a stage in front of
the pair, and its noise did not come back under the row:

| hold attempt | vn_compare_uv | vn_az_uv | vn_in_uv |
|---|---|---|---|
| 16, followers at 30 uA | 10.3 | 16.9 | 19.8 |
| 17, followers at 60 uA, long current sources, filtered references | 10.0 | 15.4 | 18.5 |
| 17, followers at 120 uA | 9.5 | 14.9 | 17.8 |
| 17, second-stage pair 1920u/0.45u | 8.2 | 15.1 | 17.3 |
| 17, 40 uA tail, 5.4 pF on the output | 6.2 | 15.3 | 16.6 |
| 17, the same with 80 uA, 960u followers and 9.6, 38 and 15 pF on the reference lines | 5.9 | 14.7 | 15.86 |
| 17, 7.4 pF on the output, 15, 60 and 22 pF on the reference lines, 960u followers | 5.7 | 14.8 | 15.96 |
| 18, NMOS followers | 15.0 | 16.0 | 22.5 |
| 19, pair with CB only | 7.4 | 13.3 | 15.3 |

For these designs the held part is measured between TOP and CB, since the decision compares the
two. Its largest terms in attempt 17 are the autozero switch and level shift together (about
9 uV, the kT/Ct of the series resistance that feeds TOP, because the level shift keeps Ca off the
switch), the second-stage pair (about 7 uV), the two followers (about 6 uV) and the filter devices on
the reference lines (about 4 uV). PSP's induced gate noise (the igig source) is a visible part of
every large device here, about 2 uV each, since the band runs to 10 MHz.

### Follower designs within the current budget

Attempts 20 to 25 of the note Comparator threshold hold, comp_noise at ss_1v08_85 (schematic,
segment array from its extraction). From 21 on, the acquisition copy holds CB through 1 GH, as at
the autozero release.

| hold attempt | vn_compare_uv | vn_az_uv | vn_stored_uv | vn_in_uv |
|---|---|---|---|---|
| 16 as found, CB reset in the acquisition copy | 10.03 | 16.38 | 1.55 | 19.27 |
| 16, Ca 274 pF | 10.03 | 15.53 | 1.54 | 18.55 |
| 16, tail 30 uA | 9.25 | 17.09 | 1.63 | 19.50 |
| 20, second pair drives the switch | 13.28 | 15.16 | 15.07 | 25.17 |
| 21, output clamp restored, CB held | 10.34 | 15.98 | 1.69 | 19.11 |
| 21 with followers at 40 uA and a 40 uA tail | 9.53 | 16.10 | 1.73 | 18.79 |
| 21 without the NB filter device, NB, PF and PB decoupled by 15, 15 and 11 pF | 10.33 | 17.41 | 1.65 | 20.31 |
| 22, NB and PB decoupled by 30 and 22 pF | 10.33 | 15.08 | 1.62 | 18.35 |
| 23, Ca 274 pF | 10.33 | 13.45 | 1.61 | 17.04 |
| 24, 5.8 pF on the output | 8.85 | 13.46 | 1.61 | 16.19 |
| 25, 22 with a high-side output clamp | 11.44 | 15.02 | 2.13 | 19.00 |

The held part of attempt 24, device by device from the bench's own dump:

| devices | uV |
|---|---|
| level shift follower and its sink | 7.3 |
| the two halves of the autozero switch | 4.6 |
| pair (1280 um) | 6.4 |
| followers (640u/1.2u) | 6.1 |
| follower current sources | 4.0 |
| mirror | 2.0 |
| bias lines | 1.3 |

The level shift and the switch together stay near kT/Ct, 8.4 uV at 85 C, whatever Ca is, because
the level shift drives the switch from a low impedance. In attempt 21 the bias lines still gave
5.5 uV. Their noise most likely reaches TOP through the level shift's 20 uA sink on NB, outside the
loop, since removing the NB filter device raised the PB and NB devices' share. Attempt 24 gains its
last 0.85 uV from the output capacitor, which also costs comp_step both polarities.

Attempt 20 put Ca on the node that drives the switch, through a second, smaller pair on the
follower outputs. The held part fell less than expected (15.2 uV), and the compare pair's output,
outside any loop while the gain stage is reset, left 15 uV in the stored part.

### Larger Ct

To see what Ct the follower design needs, a private copy of the tree simulated the segment array's
schematic with a larger unit (CXH scaled with it) and scaled CB and Ca with Ct. Ct is the 70 pF
of the 13.4 um unit scaled by area.

| design | unit | Ct | Ca | vn_compare_uv | vn_az_uv | vn_in_uv |
|---|---|---|---|---|---|---|
| 21 | 13.4 um | 70 pF | 137 pF | 10.34 | 15.98 | 19.11 |
| 21 | 16.4 um | 105 pF | 206 pF | 10.28 | 14.54 | 17.89 |
| 21 | 17.7 um | 122 pF | 238 pF | 10.26 | 14.15 | 17.56 |
| 21 | 19.0 um | 141 pF | 275 pF | 10.25 | 13.85 | 17.31 |
| 22 | 19.0 um | 141 pF | 275 pF | 10.24 | 12.11 | 15.94 |
| 22 with a 40 uA tail and a 10 uA level shift | 19.0 um | 141 pF | 275 pF | 11.08 | 11.85 | 16.39 |
| 24 | 19.0 um | 141 pF | 548 pF | 8.77 | 11.26 | 14.36 |

The held part falls more slowly than 1/sqrt(Ct), since the bias lines' part does not scale, and the
compare phase does not change with Ct. With the first cut's output capacitor the row closes near
twice the present Ct (141 pF, design 22, 15.94 uV), at the current of attempt 24 (247 uA at
tt_1v20_27, comp_step). With 30 uA less it does not close there (16.39 uV). None of these reaches
the 13 uV target. The arrays were left as they are.

