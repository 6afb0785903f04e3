# Step buffer and step array

The step buffer is a two-stage Miller op-amp (leaf buf_amp) in the inverting loop through CF, with a
switch leaf as its reset from SUM to BUFO. The step array (leaf step_caps and twelve switch leaves)
holds CY1 to CY8 and CYT, 16 units on SUM, and CF, 16 units from SUM to BUFO, each unit its own
cap_cmim of 6.7 um square.

## Amplifier

| device | size | role |
|---|---|---|
| M1 | 10u/2u PMOS | diode for IBB (10 uA) |
| M2, M3 | 4u/2u PMOS, 8u/8u NMOS | 4 uA into the NMOS mirror gate NB |
| M4 | 8u/8u NMOS | tail, 4 uA |
| M5, M6 | 16u/8u NMOS | input pair, + at VCM, - at SUM |
| M7, M8 | 16u/4u PMOS | mirror load |
| M9, M10 | 56u/1u PMOS, 48u/8u NMOS | output stage, 24 uA |
| R1, C1 | rppd 19u/0.5u, cap_cmim 41 um square | nulling resistor and Miller capacitor, 2.5 pF |

The buffer draws about 42 uA from VDD, the IBB leg included.

## Figures

All figures are schematic. buf_loop prints the worse of four states: the step loop into CX128 with BUFO
at VCM and at both ends of its range, and the reset follower with its slot-11 load.

| corner | buf_loop.pm_deg | step loop crossover | follower crossover |
|---|---|---|---|
| tt_1v20_27 | 79.2 | 0.94 MHz or more | 2.3 MHz |
| ss_1v08_m40 | 73.6 | 0.96 to 1.01 MHz | 2.1 MHz |
| ss_1v08_85 | 80.4 | 0.69 MHz | 1.7 MHz |
| ff_1v32_m40 | 78.0 | 1.4 MHz | 3.4 MHz |

buf_error runs one transient a code, all sixteen steps of both signs, from the reset state, and reads
BUFO on clock 13 against VCM + s VR v/16. With 40 mismatch samples it gave a worst err_mv of 3.66 at
ss_1v08_m40 and 3.81 at ss_1v08_85 (sigma 0.68 and 0.69 mV), against the specification's 6 mV. CX128's
bottom plate was within 0.16 mV of its final value 1.5 us after the throw in every sample, which is
inside 0.1% of the full 0.28 V step.

| corner | err_mv | buffer supply current |
|---|---|---|
| tt_1v20_27, nominal | 3.03 | 45 uA |
| ss_1v08_m40, 40 samples | 0.68 to 3.66 | 38 to 44 uA |
| ss_1v08_85, 40 samples | 0.78 to 3.81 | 40 to 44 uA |
| ff_1v32_m40, nominal | 4.09 | 48 uA |

The tt and ff lines come from a scratch run of the same deck without mismatch.

## Reset switch charge

Most of the error is a constant offset of 2 to 3 mV at BUFO, the charge that the reset switch leaves on
SUM when it opens, held by CF (about 2.5 fC on 1.1 pF). The NMOS half of the shared switch leaf is twice
the width of the PMOS half, so their channel charges do not cancel, and the offset grows with the
supply (4.1 mV nominal at ff_1v32_m40). It keeps err_mv above the 3 mV target. A half-size dummy
switch on SUM driven in antiphase, with its driver in buf_amp, would remove most of it. That is not
done yet.

## Failures met on the way

- The first compensation capacitor of 3.75 pF put the step loop's crossover at 470 kHz at ss_1v08_85
  (buf_loop, schematic), too slow for 0.1% in 1.5 us. At 2.5 pF it is 690 kHz there and the phase
  margin still at least 73 degrees at every corner.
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
