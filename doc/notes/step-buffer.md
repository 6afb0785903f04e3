# Step buffer and step array

The step buffer is a two-stage Miller op-amp (leaf buf_amp) in the inverting loop through CF, with a
switch leaf as its reset from SUM to BUFO. The step array (leaf step_caps and twelve switch leaves)
holds CY1 to CY8 and CYT, 16 units on SUM, and CF, 16 units from SUM to BUFO, each unit its own
cap_cmim of 13.4 um square (about 271 fF, so CF is about 4.3 pF). In the step slots the buffer drives
CX(j+1) of the segment array through that group's BUFO switch, and CX128 (about 35 pF) is the load
that sizes the output stage.

## Amplifier

| device | size | role |
|---|---|---|
| M1 | 10u/2u PMOS | diode for IBB (10 uA) |
| M2, M3 | 4u/2u PMOS, 8u/8u NMOS | 4 uA into the NMOS mirror gate NB |
| M4 | 8u/8u NMOS | tail, 4 uA |
| M5, M6 | 16u/8u NMOS | input pair, + at VCM, - at SUM |
| M7, M8 | 16u/4u PMOS | mirror load |
| M9, M10 | 128u/0.5u PMOS, 192u/8u NMOS | output stage, 96 uA |
| R1, C1 | rppd 19u/0.5u, cap_cmim 41 um square | nulling resistor and Miller capacitor, 2.5 pF |

The output stage carries four times the first circuit's 24 uA, because its load grew four times with
the unit. M10 is 24 units of the tail device, so its current follows NB at every corner. M9 has a short
channel to keep its gate load on Y small, and its width sets Y within 8 mV of X at every corner, which
leaves a systematic offset under 0.17 mV (op runs of the amplifier as a follower, nominal models,
scratch). The buffer draws 121 uA at tt_1v20_27 with the IBB leg (buf_error.idd_buf_ua).

## Switches of the large groups

One switch leaf measures 0.66 kohm at VCM at tt_1v20_27 and 15.4 kohm at ss_1v08_m40, with a peak of
19.5 kohm at 0.6 V there, where both halves are nearly off (scratch dc run of the leaf alone, nominal
models). The VIN, VCM and BUFO switches of CX64 are therefore three parallel leaves and those of CX128
four, which keeps their RC time near that of the first circuit's CX128 through one leaf. The VRP and
VRN switches stay single, because one half of each is well on at the reference.

We checked the large groups in scratch transient runs of seg_array alone, at the four corners, with
the references and VCM through 50 ohm, VIN through 600 ohm and 1 pF standing for the comparator on TOP.

- Reference throw. TOP is released through a switch leaf, CX64 or CX128 goes from VCM to VRP or VRN,
  and we take the time until TOP stays within 4 uV of its value 7.8 us later. The worst is CX128 to
  VRP at ss_1v08_m40, 1.13 us (0.92 us to VRN, 0.84 us and 0.70 us for CX64). At the other corners
  every case is within 0.51 us. All are well inside the 7.8 us from make to strobe.
- Input. TOP is held at VCM by an ideal source, which stands for the autozero loop, and every group
  goes from VCM to VIN (0.25, 0.45, 0.6 and 0.85 V) at once. The bottom plates are within 4 uV of
  VIN 0.39 to 0.84 us after the VIN switches close, except at 0.6 V and ss_1v08_m40, where they take
  2.29 us, and CX128 alone 2.15 us. That case is more than two clocks (1.30 us). VIN is closed
  from clock 3 of slot 0 to clock 15 of slot 2, 44 clocks (28.5 us), so the array still settles
  within the acquisition with a wide margin. Meeting two clocks near 0.6 V at ss -40 C would need
  about twice the width on CX128 and on the single leaves of CX32 and CX16 as well, which we have
  not done.

## Figures

All figures are schematic. buf_loop prints the worse of four states: the step loop into CX128 with BUFO
at VCM and at both ends of its range, and the reset follower with its slot-11 load (CX128 off BUFO).
buf_error runs one transient a code, all sixteen steps of both signs, from the reset state, and reads
BUFO on clock 13 against VCM + s VR v/16. It also prints settle_us, the time from clock 1 until
CX128's bottom plate stays within 0.28 mV (0.1% of the largest step, 15/16 of VR) of its value at the
strobe. In both benches CX128's top plate is held at VCM, so BUFO sees all 35 pF rather than CX128
in series with the rest of the array, which is the heavier load.

| corner | buf_loop.pm_deg | step loop crossover | follower crossover |
|---|---|---|---|
| tt_1v20_27 | 80.6 | 1.08 to 1.10 MHz | 2.3 MHz |
| ss_1v08_m40 | 77.7 | 1.10 to 1.18 MHz | 1.6 MHz |
| ss_1v08_85 | 80.8 | 0.78 to 0.79 MHz | 1.6 MHz |
| ff_1v32_m40 | 79.1 | 1.61 to 1.63 MHz | 3.4 MHz |
| ff_1v32_m40 at 85 C, 1.08 V | 78.5 | 1.01 to 1.02 MHz | 2.2 MHz |

The buf_loop lines come from `signoff sim` runs of buf_loop at the four corners and at ff_1v32_m40
moved to 85 C and 1.08 V.

| corner | buf_error.err_mv | settle_us | idd_buf_ua |
|---|---|---|---|
| tt_1v20_27, nominal | 0.91 | 0.77 | 121 |
| ss_1v08_m40, nominal | 0.60 | 1.27 | 112 |
| ss_1v08_85, nominal | 0.85 | 1.12 | 114 |
| ff_1v32_m40, nominal | 1.09 | 0.48 | 130 |
| ff_1v32_m40 at 85 C, 1.08 V, nominal | 1.14 | 0.78 | 123 |
| ss_1v08_m40, 40 samples | 0.38 to 2.09 | 1.18 to 1.37 | 104 to 118 |
| ss_1v08_85, 40 samples | 0.32 to 2.33 | 1.08 to 1.16 | 108 to 119 |

The 40-sample lines come from `signoff sim buf_error --samples 40` at each slow corner. The nominal
lines come from `signoff sim` runs of the same deck with no samples, under a scratch configuration
that adds a settle_us row at the four corners. Over the 40 samples the error at code 0 had a mean of
0.34 mV and a sigma of 0.66 mV at ss_1v08_m40, and 0.52 mV and 0.67 mV at ss_1v08_85. Every figure
meets the specification's 6 mV and the 3 mV target, and settle_us meets 2 us at every corner.

Negative codes settle last, because the output stage pulls BUFO down only with the current of M10.

## Reset switch charge

The constant part of the error, 0.3 to 0.9 mV at code 0 (nominal), is mostly the charge that the reset
switch leaves on SUM when it opens, held by CF. On the first circuit's 1.1 pF it gave 2 to 3 mV and
4.1 mV at ff_1v32_m40. On 4.3 pF it is about a quarter of that, and the worst sample stays under the
3 mV target, so we have not added a dummy switch.

## Hold over the step slots

buf_error reads BUFO at the first step strobe, but SUM holds its charge through all four step slots.
In scratch runs of the buf_error deck extended to the strobe of slot 10 (40.5 us after the reset
opens, codes 0 and 15 of the positive sign), BUFO moved by 0.31 to 0.40 mV at ff_1v32_m40 moved to
85 C, at 1.08 V and at 1.32 V. The gate current of the input pair and the open reset switch's leakage
charge CF. This movement is not in err_mv.

## Attempts on the larger unit

1. The first circuit's amplifier (output stage 24 uA, M9 56u/1u) with the new loads. buf_loop gave
   53.6 deg at ff_1v32_m40, 56.5 at tt_1v20_27, 59.3 at ss_1v08_85 and 61.9 at ss_1v08_m40 (a
   `signoff sim` run at the four corners), below 60 at three corners. A scratch run of buf_error at
   tt_1v20_27 (nominal) gave err_mv 0.96 and settle_us 1.97, set by the output stage's 24 uA
   slewing the negative codes into 37 pF.
2. Output stage at 96 uA with M9 224u/1u. buf_loop (scratch runs, nominal) gave 73.5 to 76.2 deg over
   the four corners. The gate of M9 puts about 1.6 pF on Y (from its area) and pulls the second pole down.
3. M9 112u/0.5u. buf_loop gave 77.6 deg or more at the four corners and 78.2 at ff 85 C 1.08 V, and
   buf_error (scratch, nominal) gave err_mv 0.45 to 0.97 and settle_us 0.47 to 1.27. Y sat 9 to
   15 mV below X, a systematic offset of 0.22 to 0.34 mV.
4. M9 128u/0.5u, the circuit above. Y sits within 8 mV of X.

## Failures met on the way

- The first compensation capacitor of 3.75 pF put the step loop's crossover at 470 kHz at ss_1v08_85
  (buf_loop, schematic), too slow for 0.1% in 1.5 us. 2.5 pF is kept on the larger unit.
- The first loop-gain deck shared one set of 50 ohm references between its injection copies. The 1 A
  current injection then moved VCM in every copy and the loop gain read 0 dB at all frequencies. Each
  copy now has its own references.
- A 1 TH inductor as the DC feedback path made the operating point fail at ff_1v32_m40. 1 GH works,
  and is open above a few hundred hertz.
- In the step states at 85 C the open reset switch leaks enough to close a second loop below a few
  hundred hertz, which moves the phase at 100 Hz. The bench checks that the loop is negative at 10 kHz
  instead.
- Some mismatch samples of buf_error crawled (over ten minutes a run) because Newton could not meet the
  1 pA current tolerance through the MIM model's 55 mohm series resistors. The deck sets abstol to
  10 pA after each reset. In a check run of one such sample and code this took the run from 70 s
  to under 2 s and moved BUFO by less than 1 uV.
