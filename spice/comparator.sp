* Comparator: preamplifier autozeroed onto TOP, AC-coupled cascode gain stage, level shift and latch

.subckt comparator TOP VCM AZ GSR ACQ STROBE DEC IBC VDD VSS
xloops TOP VCM AZ GSR ACQ STROBE DEC IBC PO PO GO GO CA VDD VSS comparator_loops
.ends

* The two feedback loops come out as port pairs (PO and FB, GO and GFB), so that the loop
* benches can open them, and CA comes out for the noise bench's operating point. The
* comparator above closes both loops.
.subckt comparator_loops TOP VCM AZ GSR ACQ STROBE DEC IBC PO FB GO GFB CA VDD VSS

* PREAMPLIFIER
xpre VCM TOP PO FB CA AZ IBC VDD VSS preamp

* ACQUISITION CAPACITOR SWITCH
* Four switches in parallel, so that the acquisition capacitor stays on PO up to the autozero
* loop's crossover. Behind one switch it falls away near 100 kHz and the loop's noise on TOP rises.
xacq1 ACQ PO CA VDD VSS tgate
xacq2 ACQ PO CA VDD VSS tgate
xacq3 ACQ PO CA VDD VSS tgate
xacq4 ACQ PO CA VDD VSS tgate

* GAIN STAGE
xgs PO GO GFB GREF GSR IBC VDD VSS gain_stage

* LEVEL SHIFT AND LATCH
xlat GO GREF STROBE DEC IBC VDD VSS latch

* WIRE LOADS
* CA runs across the 137 pF bank, and IBC reaches every mirror in the block.
xwpo PO VSS cparasitic C=30f
xwca CA VSS cparasitic C=60f
xwgo GO VSS cparasitic C=10f
xwgr GREF VSS cparasitic C=10f
xwib IBC VSS cparasitic C=30f
xwdec DEC VSS cparasitic C=20f
.ends
