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
