# Tcl measurement code

The whole-IP decks print raw figures into the ngspice log, and Tcl turns them into codes and the judged
figures. The same code serves the post scripts of the sign-off benches and `make convert`.

| file | holds |
|---|---|
| tcl/g711.tcl | the ideal mu-255 coder: levels D(k,v), midpoints, codes, index n and octet |
| tcl/runlog.tcl | reading an ngspice log, the frame measures and the clock of the first PCM_VALID rise |
| tcl/codes.tcl | post script of convert8, edges6 and slew1 |
| tcl/levels.tcl | common offset, monotonicity and level error of a table of 255 decision levels |
| tcl/convert.tcl | `make convert` |
| tests/*.test, tests/all.tcl | tcltest cases, run by `tclsh tests/all.tcl` |

## Reading a log

Every measure that we use must appear exactly once as `name = number`. A run is refused, and the script
exits non-zero without printing a judged figure, in these cases:

- The log is missing or empty, or ends before ngspice's closing `Total analysis time` line.
- A measure we need is absent, printed twice, printed as `failed`, or named in an `Error: measure` line
  (ngspice prints no value for a failed `find` or `when`).
- A line for a needed measure does not parse after its equals sign.
- An octet is not a whole number in 0 to 255.
- The deck printed more frames than the bench has inputs, or fewer.
- The ideal code of a printed input differs from the code that the bench's table of test inputs gives it,
  which catches a harness that scales or flips its inputs.
- PCM_VALID did not first rise on clock 176 after reset release. The clock is
  floor((valid_time - trst_s) / tclk_s), so the deck must print `valid_time`, `trst_s` and `tclk_s`. The
  script then prints `valid_clock` and the frame codes for the record, but none of the judged figures.

## Figures

| bench | figure | meaning |
|---|---|---|
| convert8 | upper_code_errors | frames in segments 3 to 7 whose index differs from ideal |
| convert8 | lower_step_error | worst \|n - n_ideal\| over the frames in segments 0 to 2 |
| edges6 | wrong_codes | frames whose index differs from ideal |
| slew1 | aperture_ns | delay from the instant at which the ramp equals the output code's midpoint to the autozero gate edge, the frame with the larger size, signed (positive when the input is sampled before the edge) |
| all | valid_clock, frameN_s, frameN_l, frameN_v, frameN_n, frameN_n_ideal | timing and codes for the record |

The segment of a frame is that of its ideal code. The ideal code uses the corner's VR from SIGNOFF_VR.
The midpoint of code (0,0) is taken as half a unit, since that code spans only [0, 1u).

## make convert

`tclsh tcl/convert.tcl VIN CORNER` checks VIN (x in volts from VCM, at most 0.3 V in size) and the corner
(one of the `[[corner]]` names in the limits file) before anything runs. It then writes
build/convert/convert.toml, which includes the sign-off configuration and adds the bench convert1, and runs
`signoff sim` on it with `--at xin=VIN`. The bench stays out of signoff/, so `make test` never runs it.

`signoff sim --at NAME=VALUE` passes a deck parameter: it writes `.param xin=VALUE` both ahead of the deck
and after it, so the value overrides the deck's own `.param xin`. The run folder is named after it, for
example build/convert/run/spec/convert1/tt_1v20_27_xin_0.2113. We checked this on a small probe deck and
then on the whole-IP harness in a scratch copy, with stand-in comparator, step buffer and step array.

Note that `signoff sim` exits 0 when a post script fails, and reports it only in its output, so
convert.tcl reads and judges the run's log itself rather than trusting the exit code.

## Level table

`tclsh tcl/levels.tcl FILE` reads 255 levels in volts from VCM, most negative first. The common offset is
the mean shift of the sign level and the fourteen segment starts, printed as its size. The level error is
the worst distance from ideal after removing the signed offset, in steps of each level's segment. A
uniform 80 uV shift gives 80 uV and no error in either sign, and a buffer error of 6 mV, which moves the
step levels of segment k by e 2^k/255, gives no offset and 0.32 step.
