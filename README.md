# Measeg

Measeg is a mu-255 companding PCM encoder IP for a telephone line-card chip in IHP SG13G2. It codes one
voice channel at 8 kHz into a sign, three segment bits and four step bits from a 1.544 MHz clock, on
sg13_lv devices and cap_cmim capacitors, from the 1.2 V core (1.08 to 1.32 V, -40 to 85 C).

We code by charge redistribution over two arrays, after the two-array encoder of G. Smarandoiu,
"Nonlinear Converters for Pulse-Code-Modulation Systems" (UC Berkeley, 1978), chapter on the
charge-redistribution encoder. A 255-unit binary segment array places the sample in one of eight segments.
A 16-unit step array then searches the sixteen steps of that segment in four binary decisions, through a
step buffer that drives the next segment capacitor CX(j+1). The two arrays never need to match each
other, and the code is monotonic by construction.

```
             600 ohm                TOP
  VIN ---/\/\/---+--[ seg_array: CX1..CX128, CXH ]--+------[ comparator ]---- DEC
                 |   bottom plates to VIN, VCM,     |       preamp (autozeroed onto TOP)
  VCM, VRP, VRN -+   VRP, VRN, BUFO                 |       gain stage, level shift, latch
                                                    |
                     BUFO <--[ step_buffer ]--SUM--[ step_array: CY1..CY8, CYT, CF ]
                                                                          |
  CLK, RST_N --> [ measeg_seq (SystemVerilog) ] --> switch enables, strobe, PCM[7:0], DOUT
```

## Blocks

| block | file | contents |
|---|---|---|
| seg_array | spice/seg_array.sp | CX1 to CX128 (255 Cu of 68 fF) and CXH (Cu/32) on TOP, transmission-gate bottom-plate switches |
| step_array | spice/step_array.sp | CY1, CY2, CY4, CY8, CYT and CF (16 Cu) on SUM |
| step_buffer | spice/step_buffer.sp | two-stage Miller op-amp in a capacitive inverting unity-gain loop, with its reset |
| comparator | spice/comparator.sp | PMOS-input preamp autozeroed onto TOP, AC-coupled cascode gain stage, level shift, latch |
| measeg_core | spice/measeg_core.sp | the four blocks and the bias leaf that mirrors IBIAS |
| sequencer | rtl/measeg_seq.sv | the 193-clock frame, run in ngspice as a d_cosim instance under Icarus |

The leaves are xschem schematics in xschem/. The benches are plain ngspice decks in benches/.

## Set-up and use

Two commands do the whole set-up on a fresh machine of this kind:

```
make convert VIN=0.2113 CORNER=tt_1v20_27
make test
```

`make convert` is meant to run one conversion of the whole IP in ngspice, with VIN as the input's offset
from VCM in volts, and print the code and the final top-plate residue. The comparator, step buffer and
step array are not built yet, so it stops with an error for now. This is listed in signoff/pending. `make test` runs the sequencer's self-checking bench in Icarus and then `signoff run` on every
configuration in signoff/.

The project needs the machine's `signoff` command, which judges every row of the specification. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items, signoff/pending, which CI prints at the end.
