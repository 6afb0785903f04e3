# Comparator figures at TOP and at the input

## Failure

The README and the datasheet gave comp_noise, comp_offset and comp_step as if they were figures at the
converter's input, and comp_hold's drift as a bound. All four benches read TOP. With the preamplifier
active, its Miller capacitance lets TOP follow a small step of the bottom plates by only alpha, the
segment array's share of the capacitance on TOP in the compare state, so a figure read at TOP hides a
gain of alpha. The large-step ratio of 0.96 that comp_step prints is not that gain.

## Cause

The benches' figures went into the documents as printed, at TOP, with no division by alpha. comp_hold's figures come from its own input sequence, and the drift grows with TOP's
excursion, so a full-scale sample moves the threshold further.

## Fix

The documents give each comparator figure at TOP and at the input, with alpha beside it (model_caps
through model_agree and model_levels in the clean-clone run of 53a1ea9). The figures at the input are
estimates from that run's schematic and extracted figures, not runs at the input; the datasheet's
Limitations give how each is made. The comparator noise is 14.7 uV at the input against the 16 uV limit,
where 12.5 uV is read at TOP.

## Left open

Three items stand in signoff/pending: no bench runs the resolve with 37 uV at the input after a step
held a whole slot (comp_resolve_at_input), the model's comparator noise term is 0 in every sign-off run
(model_comp_noise), and model_levels leaves the hold terms at 0 (model_levels_hold).
