# Sequencer through the stock flow

The sequencer rtl/measeg_seq.sv goes through OpenROAD-flow-scripts as installed under $FLOW_HOME, on the
ihp-sg13g2 platform, from synthesis to the final report. flow/ holds only our configuration (config.mk, the
SDC, track and global-route settings), and flow/run.sh calls the stock Makefile from a fresh folder under
build/ with WORK_HOME pointed there, so nothing is written into $FLOW_HOME or the tracked files.
`make flow` runs benches/logic_flow.sh, which runs that script and then checks the result.

The design is small. Synthesis gives 452 instances (7500 um^2) and the die is 181 um square at 35%
core utilisation. The 74 ports are placed by the flow's pin placer.

## Constraints

| port | constraint |
|---|---|
| CLK | 647.668 ns (1.544 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold |
| DEC | input delay 0 to half a clock, driven by sg13g2_buf_4 |
| RST_N | input delay 0 to 20% of a clock, driven by sg13g2_buf_4 |
| every output | output delay 0 to 20% of a clock, 20 fF load |

DEC comes from the comparator's latch, which is strobed on clock 13 and read on clock 14, so half a clock
is ample for the latch and its level shift. The outputs drive the switch drivers inside the tgate leaves, so
a small load is realistic. The SDC sets derates of 0.95 early and 1.05 late on cell and net delays, and
the stock flow keeps them in every stage's SDC.

## Settings that mattered

- CORNERS = slow fast, with SLOW_LIB_FILES and FAST_LIB_FILES taken from the kit's own stdcell Liberty
  (1.08 V 125 C and 1.32 V -40 C), so the flow repairs hold at the fast corner rather than at typical alone.
  The platform keeps an older copy of these views, which we do not use.
- HOLD_SLACK_MARGIN = 0.1 ns.
- CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100, because Liberty's fanout limit of 8 binds the clock tree.
- Tracks on the cells' grid (0.48 um across, 0.42 um up on Metal1 to Metal5) and a global-route layer
  adjustment of 0.3. Detailed routing then takes under a minute.
- FILL_CELLS without decap cells.
- NUM_CORES = 2, since the machine is shared.

With one uncertainty of 0.2 ns for both checks, the first run's clock-tree repair found 141 hold endpoints
and inserted 109 hold buffers. A hold uncertainty of 0.05 ns brought this down to 29 endpoints and 3
buffers, with hold still met at both corners. No run failed to route or missed timing, so no design
failure has to be recorded yet.

## Checks of the bench

benches/logic_flow.tcl opens the final ODB in three openroad sessions:

- Layout. TritonRoute's DRC checker on the routed design, the antenna check, and a count of signal nets
  with two or more pins and no wire. Their sum is printed as `violations`.
- Slow and fast. One Liberty corner per session. The committed SDC is read, clocks are propagated and
  parasitics are extracted with the platform's OpenRCX rules, scaled 11% up at the slow corner and 11%
  down at the fast one. Worst setup (including recovery) and hold (including removal) slack are printed.

tcl/flow_figures.tcl takes the least slack over the two corners and fails on a missing, repeated or
unparsed figure. It has tcltest cases in tests/flow_figures.test.

The layout check must come before any extraction. In a session that had already extracted the design,
the DRC checker reported 2987 violations (shorts, minimum area and spacing on Metal2 to Metal4) on the
same final ODB for which a fresh session and the router itself report none. So it runs in its own session.

The kit deck in KLayout is not part of the bench. Run once by hand through the flow's `make drc` on the
GDS of the `signoff sim` run below (sg13g2_minimal.lydrc), it reported 15 errors, all of them density rules (AFil, GFil,
Metal1 to Metal5, their Fil rules and TopMetal1 and TopMetal2), which the block meets only once filled.
The flow's metal fill (USE_FILL) is off, and filling the block has not been tried.

## Results

Last run: `HOME=$(mktemp -d) bash benches/logic_flow.sh` on commit f86c683, 1 min 50 s wall time
(108 s of it in the flow, 56 s of that in detailed routing).

| corner | setup slack | hold slack |
|---|---|---|
| slow, 1.08 V 125 C, RC +11% | 322.344 ns | 0.343 ns |
| fast, 1.32 V -40 C, RC -11% | 323.104 ns | 0.109 ns |

| figure | value |
|---|---|
| setup_slack_ns | 322.344 |
| hold_slack_ns | 0.1085 |
| violations | 0 (DRC 0, antenna nets 0, unrouted nets 0) |

The worst setup path starts at DEC, whose input delay is half a clock. The worst hold paths at the fast corner
run from RST_N to the removal checks of PCM_VALID and PCM, and from step[0] to PCM[0]. `signoff sim signoff/measeg.toml
logic_flow` on commit 99f770f gave the same three figures and met the rows logic_setup_slack,
logic_hold_slack and logic_route.
