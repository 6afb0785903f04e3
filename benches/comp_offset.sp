* comp_offset: residual offset after autozero, referred to TOP

.include $ROOT/spice/comparator.sp

.param tclk={1/fclk}
.param dstep=5m

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
ibias vdda ibias 10u
xbias ibias ibc ibb vdda 0 bias
vibb vdda ibb 0

* REFERENCE
vcm0 vcm0 0 {vcm}
rcm vcm0 vcm 50

* LOGIC
* The releases fall on clocks 13, 14 and 15 in the frame's order. STROBE stays low, so the
* latch never kicks the gain stage and its own offset is left out.
vgsr gsr0 0 pwl(0 {vdd} {13*tclk} {vdd} {13*tclk+150p} 0)
rgsr gsr0 gsr 100
vaz az0 0 pwl(0 {vdd} {14*tclk} {vdd} {14*tclk+150p} 0)
raz az0 az 100
vacq acq0 0 pwl(0 {vdd} {15*tclk} {vdd} {15*tclk+150p} 0)
racq acq0 acq 100
vst strobe 0 0

* ARRAY
* Every bottom samples VCM, so the input is zero. On clock 22 CX1 moves by dstep, which moves
* TOP by about 19 uV, for the gain from TOP to the gain stage's output.
vb1 b10 0 pwl(0 {vcm} {22*tclk} {vcm} {22*tclk+2n} {vcm+dstep})
rb1 b10 b1 50
vbr br0 0 {vcm}
rbr br0 br 50
xcaps top b1 br br br br br br br br seg_caps
xwtop top 0 cparasitic C=150f

* COMPARATOR
xcmp top vcm az gsr acq strobe dec ibc vdd 0 comparator
xwdec dec 0 cparasitic C=20f

.control
set num_threads=1
save v(top) v(xcmp.go) v(xcmp.xloops.gref) v(gsr0) v(vdd)
tran 5n 17u

* Clock period from the GSR edge, which falls on clock 13
meas tran vddv find v(vdd) at=0
let level = vddv/2
meas tran trelease when v(gsr0)=$&level fall=1
let tclk_s = trelease/13

* Gain-stage output against its trip point after the releases, then after the CX1 step
let t1 = 21.5*tclk_s
let t2 = 25.5*tclk_s
let dgo = v(xcmp.go)-v(xcmp.xloops.gref)
meas tran d1 find dgo at=$&t1
meas tran d2 find dgo at=$&t2
meas tran top1 find v(top) at=$&t1
meas tran top2 find v(top) at=$&t2
let gain = (d2-d1)/(top2-top1)

* The signed offset is the move of TOP that would bring the output back to its trip point.
let offset_signed_uv = -d1/gain*1e6
let offset_uv = abs(offset_signed_uv)

* Past about 0.3 V from its trip point the gain stage's output is no longer linear, so a larger
* offset prints 999 rather than a figure read off a clipped output.
if abs(d1) > 0.3
  let offset_uv = 999
end
echo "gain_top_to_go = $&gain"
echo "offset_signed_uv = $&offset_signed_uv"
echo "offset_uv = $&offset_uv"
.endc

.end
