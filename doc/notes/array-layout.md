# Array layout

Both arrays are drawn by one Magic script, layout/arrays.tcl, from a single unit: the kit's cap_cmim
generator at 13.4 um square. CXH is the same generator at 2.325 um. The script places the units, draws
the wiring with plain paint and flattens each array into one cell (seg_caps, step_caps) whose ports are
those of the xschem leaf, in the same order. doc/seg_caps.png and doc/step_caps.png show the plates
coloured by group, drawn from the GDS by layout/plot.py in KLayout. The colours run red, orange,
yellow, light blue, dark blue, green, purple and pink in the track order of the script, that is CX128,
CX32, CX8, CX2, CX1, CX4, CX16 and CX64, and CF, CY8, CY2, CY1, CY4 and CYT. Dummies are grey and
TopMetal1 is hatched.

## Placement

Units sit on an 18 um grid inside one ring of dummy units.

| cell | active sites | with the ring | spare site | size |
|---|---|---|---|---|
| seg_caps | 16 x 16 (255 units) | 18 x 18 | one dummy beside CX1 | 322.6 x 347.9 um |
| step_caps | 4 x 8 (32 units) | 6 x 10 | CYT beside CY1 | 178.6 x 121.6 um |

The groups are placed common-centroid by a fixed rule. Each site in the lower half gets an index from
its row and column counted from the centre and its side, finest bit first, and the number of trailing
zeros of that index picks the group. Its mirror through the centre gets the same group. So every group
from CX2 to CX128 (CY2 to CY8 and CF) has its centroid exactly at the array centre, and each group is
spread evenly over the area: CX128 takes every other column, CX64 every other row of the rest, and so on.
Index 0 is the site next to the centre. It holds CX1 (CY1), and its mirror holds the spare, a dummy in
the segment array and CYT in the step array. CF takes every other column of the step array, so the
CY bank and CF see the same gradients.

CXH sits alone above the top-plate bus. Its ratio tolerance is wide (see Ratios), so it gets no
dummies of its own.

## Wiring

- **Top plate.** Every unit's MIM contact carries TopMetal1. A 1.7 um TopMetal1 strap runs in every
  column gap, 1.65 um from the plates' TopMetal1 on both sides. Each unit has one stub to the strap on
  its left. The straps meet a bus 6 um above the top dummy row, which carries the TOP (SUM) pin. Every
  MIM's first terminal is therefore on TOP or SUM.
- **Bottom plates.** Under every column runs one Metal4 track for each bottom-plate net, whatever
  groups the column holds, and each unit drops one Via4 from its plate onto its own group's track at the
  same spot. The tracks run down to Metal3 buses below the array, which carry the pins. No TopMetal1
  crosses the tracks or the buses.
- **Plates.** Each unit's Metal5 plate is stretched along the column to 17.4 um, 0.6 um from the next,
  so the tracks are covered between rows.
- **Dummies.** A dummy's top plate is tied to its own Metal5 plate by a TopVia1 just outside the plate
  on the outer side (the centre dummy ties downwards), and its plate sits on the dummy net's track.
  The dummy net is B128 in the segment array and BYT in the step array, which the block ties to VCM.
  Both plates on one net, the dummies carry no charge and LVS drops them.

## Flow

`make array` runs layout/flow.tcl and then the two ratio benches through `signoff sim` at CORNER.

| step | tool | output |
|---|---|---|
| draw | Magic, layout/arrays.tcl | build/layout/CELL.gds and CELL.mag |
| DRC | KLayout, the kit's main deck and its extra rules, flat, one thread | build/array/CELL/main.lyrdb, extra.lyrdb |
| extract | Magic, layout/extract.tcl, capacitance only | build/array/CELL/CELL.lvs.spice, CELL.pex.spice |
| LVS | netgen with the kit's setup and layout/lvs_setup.tcl | build/array/CELL/lvs.out |
| ratios | `signoff sim` on signoff/seg_caps.toml and signoff/step_caps.toml | build/array/seg_ratio, step_ratio |

The kit's netgen setup keeps shorted devices, so layout/lvs_setup.tcl adds `ignore shorted cap_cmim`
for the dummies. The sign-off's own LVS drops them by itself.

The configurations name build/layout/CELL.gds as each cell's layout, and signoff extracts and simulates
it. Any configuration that names the same files as layouts of seg_caps and step_caps simulates the
extracted arrays, so make convert does too once signoff/measeg.toml does and make array has run.

## Extracted unit

From the sign-off runs of signoff/seg_caps.toml and signoff/step_caps.toml on the layout of this note
(extracted layout, ratio benches seg_ratio and step_ratio, mean unit from each group's charge onto the
top plate):

| corner | Cu, seg_caps (fF) | Ct (pF) | Cu, step_caps (fF) | CF (pF) |
|---|---|---|---|---|
| tt_1v20_27 | 274.9 | 70.12 | 278.4 | 4.388 |
| ss_1v08_m40 | 301.8 | 76.97 | 305.3 | 4.818 |
| ss_1v08_85 | 301.9 | 77.00 | 305.4 | 4.820 |
| ff_1v32_m40 | 247.9 | 63.23 | 251.4 | 3.956 |

The kit's model gives 271.5 fF for the bare unit at tt. The rest, about 2.8 fF, is the fringe from each
unit's TopMetal1 and its stub onto its own plate, the same for every unit. Ct above counts only the
charge that the bottom plates move onto TOP. The step array's mean unit is higher because CYT also
collects the coupling from SUM to every dummy. The step array's table is from a later run than the
segment array's, after a change that touched only the step array's track order (problem 5).

## Ratios

The benches drive one bottom plate at a time with 1 V AC and read the current into the grounded top
plate, so each figure is that group's capacitance to TOP (SUM) with its wiring. They print each group
against its own multiple of the mean unit, CXH against a 32nd of it, CF against the whole CY bank, and
the row's figure, the worst decision-level error that the ratios cause in halves of the local step.

For the segment array a level of segment k is CX1 to CX(2^(k-1)) together, plus v sixteenths of
CX(2^k), less CXH, and its half step is 2^k u. For the step array step v moves every segment's level by
the error of the thrown CY bits over CF, times 2^k Cu, in halves of 2^k u.

| corner | seg level error (% of half step) | CX1 | CX2 | CX64 | CX128 | CXH |
|---|---|---|---|---|---|---|
| tt_1v20_27 | 14.0 | +0.07% | -0.11% | -0.20% | +0.21% | +2.6% |
| ss_1v08_m40 | 12.8 | +0.06% | -0.10% | -0.18% | +0.19% | +2.1% |
| ss_1v08_85 | 12.8 | +0.06% | -0.10% | -0.18% | +0.19% | +2.1% |
| ff_1v32_m40 | 15.5 | +0.08% | -0.12% | -0.22% | +0.24% | +3.3% |

| corner | step level error (% of half step) | CY1 | CY8 | CYT | CF against the bank |
|---|---|---|---|---|---|
| tt_1v20_27 | 0.74 | -1.46% | -1.52% | +22.5% | -1.48% |
| ss_1v08_m40 | 0.67 | -1.33% | -1.39% | +20.6% | -1.35% |
| ss_1v08_85 | 0.67 | -1.33% | -1.39% | +20.5% | -1.35% |
| ff_1v32_m40 | 0.82 | -1.61% | -1.69% | +25.0% | -1.64% |

Both rows hold at every corner against their limit of 25% of the half step. The limit gives the
arrays' systematic ratios a quarter of the specification's half step, and leaves the rest to the buffer,
the comparator and the noise. The segment array's error is set by CX128, which carries about 160 fF more
than its share from TOP to the dummies on B128. The step array's CY groups read low only because CYT,
which is not part of any step, raises the mean. Against their share of CF, CY1 to CY8 are within 0.05% at tt.

What was not run: random mismatch of the units (the ratio rows run without samples), resistance
extraction, density and antenna rules, which signoff runs only on cells marked for them.

## Problems met

1. **Cell name with a path.** Magic's `save build/layout/seg_caps` named the cell
   "build/layout/seg_caps", and the GDS carried that name. Fix: the script changes into the output folder
   before saving and writing the GDS.
2. **Ports lost in the GDS.** Point labels came out on the text layer only, and a netlist extracted from
   the GDS had no subcircuit line. Fix: every port label covers a 0.4 um square of its metal, so it is
   written on the pin layer too.
3. **Dummies in the kit's LVS.** netgen with the kit's setup reported one extra device class, the
   shorted dummies. Fix: layout/lvs_setup.tcl sources the kit's setup and ignores shorted cap_cmim.
4. **CX1 12% high (first cut).** With the tracks at a 1.6 um pitch, the outer track of each column lay
   2.5 um from a TopMetal1 strap and took about 27 fF from TOP where it ran bare between rows. B1 had
   that track. seg_ratio gave a level error of 319% to 387% of the half step (CX1 +11.7% at tt).
   Attempt: Metal5 shield strips on B128 over the tracks between rows cut CX1 to +8.4%, but the strips
   coupled about 430 fF from TOP onto B128 (CX128 +0.56%, level error 250% at tt). Fix: no strips, the
   unit plates stretched along the column instead, so the cover is each unit's own plate, and the
   largest groups on the outer tracks. Level error 15.4% to 18.8%. Then the tracks went to a 1.0 um
   pitch, 4.7 um from the straps, and the top-plate bus 3.3 um further from the top dummy row: 12.8% to
   15.5%, the figures above.
5. **CY1 on an outer track.** The step array first had BY1 on the track beside a strap, and CY1 read
   0.5% high against its share of CF (level error 1.08% at tt). Fix: BUFO and BYT on the outer tracks,
   which leaves CY1 within 0.03% (level error 0.74% at tt).
6. **Dummies on B128.** TOP couples to the dummies through the edge units' TopMetal1 and the outer
   straps, and that lands on whichever net holds them. On B128 it is the largest term left in the
   segment array (CX128 +0.21% at tt). A cell port of its own for the dummies, tied to VCM in the block,
   would remove it, but the leaf's schematic has no such port.
