# Codes at the outer corners

The first whole-IP runs with every block on transistors (convert8 through `signoff sim`, schematic)
meet codes_upper, codes_lower and supply_current at tt_1v20_27, and miss at the other corners:

| corner | upper_code_errors | lower_step_error | idd_ua |
|---|---|---|---|
| tt_1v20_27 | 0 | 2 | 166 |
| ss_1v08_m40 | 0 | 5 | 153 |
| ss_1v08_85 | 0 | 4 | 155 |
| ff_1v32_m40 | 3 | 5 | 181 |
| ff, 85 C, 1.08 V | 2 | 5 | 165 |
| ff, 85 C, 1.32 V | 1 | 8 | 175 |

The limits are 0 codes and 3 steps. The small inputs come out shifted the same way in every frame of a
run, upward at the slow corners and downward at ff, and the final residues at TOP are near zero while the
codes are off. The array and the search are therefore right, and the reference they compare against has
moved. TOP holds the sampled charge for 82.9 us, and the preamp's 1280 um input pair pushes gate
tunnelling current into it. The balancing NMOS on TOP cancels it near ff 85 C only, because the two
currents fall by different factors toward the cold and slow corners. The current also changes with
TOP's distance from its autozero level, about 11 nS in effect at ff 85 C, so a large residue early in
the search moves the threshold further. That is why the upper segments fail only at ff, where the
buffer's own 4 mV error adds to it.

The first whole-IP run at tt_1v20_27, with the first cut of the comparator (a 640 um pair and no
balancing device), gave lower_step_error = 4: (0,9,+) came out (0,13,+) and (1,4,-) came out (1,2,-),
an input-referred shift of about +290 uV from the same gate current. The balancing NMOS on TOP was added
for it, and the same bench then gave 2 steps at typical, as above.

The 16 kHz stretch runs meet both rows at the slow corners (0 codes, 2 steps), since the hold is half as
long. The note Comparator threshold hold records thirteen attempts at the comparator alone. None kept
the noise row while cutting the drift, so the rows stay in signoff/pending until the comparator's input
is reworked. An input whose source and drain follow TOP, a balance that tracks the pair over the corners,
and less gate area on the gain-stage input are the directions left.

## On the larger unit

With the unit raised to a 13.4 um square (Ct near 70 pF from the extraction) and the comparator's first
cut on it (note Comparator, First cut on the larger unit), convert8 on the extracted arrays gives, from
`signoff sim` runs of one corner each with the sweep rows pinned to that corner's own clock, supply and
temperature:

| point | upper_code_errors | lower_step_error | idd_ua |
|---|---|---|---|
| tt_1v20_27 | 0 | 1 | 270 |
| ss_1v08_m40 | 0 | 1 | 248 |
| ss_1v08_85 | 0 | 1 | 252 |
| ff_1v32_m40 | 1 | 4 | 294 |
| ff, 85 C, 1.08 V | 0 | 2 | 269 |
| ff, 85 C, 1.32 V | 0 | 2 | 285 |

Every point now meets both rows except ff_1v32_m40, the cold fast corner at the high supply. There
(0,9,+) comes out 4 steps low on the index, (1,4,-) and (2,13,+) 3 and 1 steps low, and (3,2,-) one
step low, which is the wrong upper code. Every frame moves the same way, by about 300 uV at the input,
and comp_hold reads 283 to 301 uV on that corner at -40 C. The balancing NMOS leaves the pair's
tunnelling current uncancelled in the cold, as on the first circuit.

Attempts on the comparator for this row, each recorded in the note Comparator threshold hold:

| attempt | change | comp_hold at ff -40 C, 1.32 V | why it was not kept |
|---|---|---|---|
| 14 | larger unit, first cut | 301 uV | kept, misses the row above |
| 16 | PMOS followers on TOP and on a twin capacitor on the VCM side | 6 to 8 uV | comp_noise 19.8 uV against 16 |
| 19 | twin capacitor on the first cut's pair | not run at -40 C (526 uV at ff 85 C) | the part that follows the residue stays |
| 24 | followers with the first cut's clamp, larger Ca, output capacitor | 24.2 uV | comp_noise 16.19 uV, comp_step fails at ss_1v08_85, 247 uA |

The followers close the hold at every point, but at 70 pF they do not also close the noise, the
resolve time and the supply current. A scratch run with a 19 um unit (Ct near 141 pF) brought attempt
24's noise to 14.4 uV, so the next step is a larger Ct together with the follower input, paid for in
area and in the buffer's drive of a larger CX128. The row stays open with its best figure (1 code,
4 steps at ff_1v32_m40).

## After the release offset was reduced

The comparator then got a dummy switch on the gain-stage input and a narrower autozero PMOS half on TOP
(note Comparator, Resolve at a crossing), which moves its offset by 20 to 37 uV toward zero. convert8 on
the extracted arrays, run once at each corner with `signoff sim` on that design, gave:

| corner | upper_code_errors | lower_step_error | idd_ua |
|---|---|---|---|
| tt_1v20_27 | 0 | 1 | 270.4 |
| ss_1v08_m40 | 0 | 0 | 248.4 |
| ss_1v08_85 | 0 | 1 | 252.3 |
| ff_1v32_m40 | 1 | 3 | |

codes_lower is met at every corner, at ff_1v32_m40 with no step to spare. codes_upper still misses at
ff_1v32_m40, where (3,2,-) codes as (3,3,-), and stays open with the drift as its cause.
