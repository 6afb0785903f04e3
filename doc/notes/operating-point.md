# Whole-IP operating point

make convert stopped for one input in segment 1 on the negative side at tt_1v20_27 with "Transient op
failed, timestep too small", after gmin and source stepping had failed, and printed no code. The other
whole-IP decks reached their operating point only through ngspice's transient fallback.

## Cause

The sequencer's outputs are all low at the operating point, before its reset has acted, so every
switch of the core is open. TOP, the bottom plates of both arrays, SUM, BUFO, the acquisition capacitor
and the gain-stage input then float, tied only by the open switches' leakage. A hand run of
convert1 at tt_1v20_27 printed 0.35 V on TOP and 0.29 to 0.33 V on the bottom plates, and gmin
stepping, source stepping or the transient fallback each settled them differently from input to input.

## Fix

- The whole-IP harness starts those nodes at VCM with .ic. The same hand run then converged by
  dynamic gmin stepping, and convert8 at tt_1v20_27, ss_1v08_m40 and ff_1v32_m40 printed no operating
  point note at all.
- The sequencer parks the core while RST_N is low: every bottom plate on VCM, the step array on VCM,
  and the buffer reset, autozero and gain-stage reset switches closed. Before, a core held in reset
  floated as it does at the operating point. The sequencer's bench checks the parked state.

buf_loop failed its operating point outright once the arrays were extracted. Its follower state left
CX128's bottom plate with every switch open. In slot 11 that plate sits on VCM, so the bench's
follower state now closes CX128's VCM switches, and the operating point converges by gmin stepping.
