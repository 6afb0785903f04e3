* comp_hold: stored-threshold drift over the residues of a real search, both signs

.include $ROOT/spice/comparator.sp

.param tclk={1/fclk}
.param x=51.7279m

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
* Clock c of slot s in the first frame is at (16 s + c - 32) tclk, so its release falls on
* clocks 13, 14 and 15 of slot 2. The second frame starts at 160 tclk.
vgsr gsr0 0 pwl(0 {vdd} {13*tclk} {vdd} {13*tclk+150p} 0
+ {160*tclk} 0 {160*tclk+150p} {vdd} {205*tclk} {vdd} {205*tclk+150p} 0)
rgsr gsr0 gsr 100
vaz az0 0 pwl(0 {vdd} {14*tclk} {vdd} {14*tclk+150p} 0
+ {160*tclk} 0 {160*tclk+150p} {vdd} {206*tclk} {vdd} {206*tclk+150p} 0)
raz az0 az 100
vacq acq0 0 pwl(0 {vdd} {15*tclk} {vdd} {15*tclk+150p} 0
+ {160*tclk} 0 {160*tclk+150p} {vdd} {207*tclk} {vdd} {207*tclk+150p} 0)
racq acq0 acq 100
* Strobes on clocks 13 and 14 of slots 3 to 10 in both frames
vsta sta 0 pulse(0 {vdd} {29*tclk} 150p 150p {2*tclk-150p} {16*tclk} 8)
vstb stb 0 pulse(0 {vdd} {221*tclk} 150p 150p {2*tclk-150p} {16*tclk} 8)
bst st0 0 v={v(sta)+v(stb)}
rst st0 strobe 100

* ARRAY
* The first frame codes x = -51.7279 mV, which is (5, 6, -), and the second its mirror.
* Each group follows that search: sign, segment trials 15, 63 and 31 units thrown with
* the sign and CXH against it, then CX32 on the step buffer's levels for v = 8, 4, 6 and 7.
* On clock 1 of slot 11 every bottom returns to the sampled input, so TOP returns to its
* autozero level less what it has lost, and on clock 13 CX1 moves 50 mV for the gain.
vb1 b10 0 pwl(0 {vcm-x} {(17)*tclk} {vcm-x} {(17)*tclk+2n} {vcm} {(33)*tclk} {vcm}
+ {(33)*tclk+2n} {vcm-vr} {(49)*tclk} {vcm-vr} {(49)*tclk+2n} {vcm-vr} {(65)*tclk} {vcm-vr}
+ {(65)*tclk+2n} {vcm-vr} {(81)*tclk} {vcm-vr} {(81)*tclk+2n} {vcm-vr} {(97)*tclk} {vcm-vr}
+ {(97)*tclk+2n} {vcm-vr} {(113)*tclk} {vcm-vr} {(113)*tclk+2n} {vcm-vr} {(129)*tclk} {vcm-vr}
+ {(129)*tclk+2n} {vcm-vr} {(145)*tclk} {vcm-vr} {(145)*tclk+2n} {vcm-x} {(157)*tclk} {vcm-x}
+ {(157)*tclk+2n} {vcm-x+0.05} {(160)*tclk} {vcm-x+0.05} {(161)*tclk} {vcm+x}
+ {(209)*tclk} {vcm+x} {(209)*tclk+2n} {vcm} {(225)*tclk} {vcm} {(225)*tclk+2n} {vcm+vr}
+ {(241)*tclk} {vcm+vr} {(241)*tclk+2n} {vcm+vr} {(257)*tclk} {vcm+vr} {(257)*tclk+2n} {vcm+vr}
+ {(273)*tclk} {vcm+vr} {(273)*tclk+2n} {vcm+vr} {(289)*tclk} {vcm+vr} {(289)*tclk+2n} {vcm+vr}
+ {(305)*tclk} {vcm+vr} {(305)*tclk+2n} {vcm+vr} {(321)*tclk} {vcm+vr} {(321)*tclk+2n} {vcm+vr}
+ {(337)*tclk} {vcm+vr} {(337)*tclk+2n} {vcm+x} {(349)*tclk} {vcm+x}
+ {(349)*tclk+2n} {vcm+x+0.05} {(352)*tclk} {vcm+x+0.05})
rb1 b10 b1 50
vb2 b20 0 pwl(0 {vcm-x} {(17)*tclk} {vcm-x} {(17)*tclk+2n} {vcm} {(33)*tclk} {vcm}
+ {(33)*tclk+2n} {vcm-vr} {(49)*tclk} {vcm-vr} {(49)*tclk+2n} {vcm-vr} {(65)*tclk} {vcm-vr}
+ {(65)*tclk+2n} {vcm-vr} {(81)*tclk} {vcm-vr} {(81)*tclk+2n} {vcm-vr} {(97)*tclk} {vcm-vr}
+ {(97)*tclk+2n} {vcm-vr} {(113)*tclk} {vcm-vr} {(113)*tclk+2n} {vcm-vr} {(129)*tclk} {vcm-vr}
+ {(129)*tclk+2n} {vcm-vr} {(145)*tclk} {vcm-vr} {(145)*tclk+2n} {vcm-x} {(160)*tclk} {vcm-x}
+ {(161)*tclk} {vcm+x} {(209)*tclk} {vcm+x} {(209)*tclk+2n} {vcm} {(225)*tclk} {vcm}
+ {(225)*tclk+2n} {vcm+vr} {(241)*tclk} {vcm+vr} {(241)*tclk+2n} {vcm+vr} {(257)*tclk} {vcm+vr}
+ {(257)*tclk+2n} {vcm+vr} {(273)*tclk} {vcm+vr} {(273)*tclk+2n} {vcm+vr} {(289)*tclk} {vcm+vr}
+ {(289)*tclk+2n} {vcm+vr} {(305)*tclk} {vcm+vr} {(305)*tclk+2n} {vcm+vr} {(321)*tclk} {vcm+vr}
+ {(321)*tclk+2n} {vcm+vr} {(337)*tclk} {vcm+vr} {(337)*tclk+2n} {vcm+x} {(352)*tclk} {vcm+x})
rb2 b20 b2 50
vb4 b40 0 pwl(0 {vcm-x} {(17)*tclk} {vcm-x} {(17)*tclk+2n} {vcm} {(33)*tclk} {vcm}
+ {(33)*tclk+2n} {vcm-vr} {(49)*tclk} {vcm-vr} {(49)*tclk+2n} {vcm-vr} {(65)*tclk} {vcm-vr}
+ {(65)*tclk+2n} {vcm-vr} {(81)*tclk} {vcm-vr} {(81)*tclk+2n} {vcm-vr} {(97)*tclk} {vcm-vr}
+ {(97)*tclk+2n} {vcm-vr} {(113)*tclk} {vcm-vr} {(113)*tclk+2n} {vcm-vr} {(129)*tclk} {vcm-vr}
+ {(129)*tclk+2n} {vcm-vr} {(145)*tclk} {vcm-vr} {(145)*tclk+2n} {vcm-x} {(160)*tclk} {vcm-x}
+ {(161)*tclk} {vcm+x} {(209)*tclk} {vcm+x} {(209)*tclk+2n} {vcm} {(225)*tclk} {vcm}
+ {(225)*tclk+2n} {vcm+vr} {(241)*tclk} {vcm+vr} {(241)*tclk+2n} {vcm+vr} {(257)*tclk} {vcm+vr}
+ {(257)*tclk+2n} {vcm+vr} {(273)*tclk} {vcm+vr} {(273)*tclk+2n} {vcm+vr} {(289)*tclk} {vcm+vr}
+ {(289)*tclk+2n} {vcm+vr} {(305)*tclk} {vcm+vr} {(305)*tclk+2n} {vcm+vr} {(321)*tclk} {vcm+vr}
+ {(321)*tclk+2n} {vcm+vr} {(337)*tclk} {vcm+vr} {(337)*tclk+2n} {vcm+x} {(352)*tclk} {vcm+x})
rb4 b40 b4 50
vb8 b80 0 pwl(0 {vcm-x} {(17)*tclk} {vcm-x} {(17)*tclk+2n} {vcm} {(33)*tclk} {vcm}
+ {(33)*tclk+2n} {vcm-vr} {(49)*tclk} {vcm-vr} {(49)*tclk+2n} {vcm-vr} {(65)*tclk} {vcm-vr}
+ {(65)*tclk+2n} {vcm-vr} {(81)*tclk} {vcm-vr} {(81)*tclk+2n} {vcm-vr} {(97)*tclk} {vcm-vr}
+ {(97)*tclk+2n} {vcm-vr} {(113)*tclk} {vcm-vr} {(113)*tclk+2n} {vcm-vr} {(129)*tclk} {vcm-vr}
+ {(129)*tclk+2n} {vcm-vr} {(145)*tclk} {vcm-vr} {(145)*tclk+2n} {vcm-x} {(160)*tclk} {vcm-x}
+ {(161)*tclk} {vcm+x} {(209)*tclk} {vcm+x} {(209)*tclk+2n} {vcm} {(225)*tclk} {vcm}
+ {(225)*tclk+2n} {vcm+vr} {(241)*tclk} {vcm+vr} {(241)*tclk+2n} {vcm+vr} {(257)*tclk} {vcm+vr}
+ {(257)*tclk+2n} {vcm+vr} {(273)*tclk} {vcm+vr} {(273)*tclk+2n} {vcm+vr} {(289)*tclk} {vcm+vr}
+ {(289)*tclk+2n} {vcm+vr} {(305)*tclk} {vcm+vr} {(305)*tclk+2n} {vcm+vr} {(321)*tclk} {vcm+vr}
+ {(321)*tclk+2n} {vcm+vr} {(337)*tclk} {vcm+vr} {(337)*tclk+2n} {vcm+x} {(352)*tclk} {vcm+x})
rb8 b80 b8 50
vb16 b160 0 pwl(0 {vcm-x} {(17)*tclk} {vcm-x} {(17)*tclk+2n} {vcm} {(33)*tclk} {vcm}
+ {(33)*tclk+2n} {vcm} {(49)*tclk} {vcm} {(49)*tclk+2n} {vcm-vr} {(65)*tclk} {vcm-vr}
+ {(65)*tclk+2n} {vcm-vr} {(81)*tclk} {vcm-vr} {(81)*tclk+2n} {vcm-vr} {(97)*tclk} {vcm-vr}
+ {(97)*tclk+2n} {vcm-vr} {(113)*tclk} {vcm-vr} {(113)*tclk+2n} {vcm-vr} {(129)*tclk} {vcm-vr}
+ {(129)*tclk+2n} {vcm-vr} {(145)*tclk} {vcm-vr} {(145)*tclk+2n} {vcm-x} {(160)*tclk} {vcm-x}
+ {(161)*tclk} {vcm+x} {(209)*tclk} {vcm+x} {(209)*tclk+2n} {vcm} {(225)*tclk} {vcm}
+ {(225)*tclk+2n} {vcm} {(241)*tclk} {vcm} {(241)*tclk+2n} {vcm+vr} {(257)*tclk} {vcm+vr}
+ {(257)*tclk+2n} {vcm+vr} {(273)*tclk} {vcm+vr} {(273)*tclk+2n} {vcm+vr} {(289)*tclk} {vcm+vr}
+ {(289)*tclk+2n} {vcm+vr} {(305)*tclk} {vcm+vr} {(305)*tclk+2n} {vcm+vr} {(321)*tclk} {vcm+vr}
+ {(321)*tclk+2n} {vcm+vr} {(337)*tclk} {vcm+vr} {(337)*tclk+2n} {vcm+x} {(352)*tclk} {vcm+x})
rb16 b160 b16 50
vb32 b320 0 pwl(0 {vcm-x} {(17)*tclk} {vcm-x} {(17)*tclk+2n} {vcm} {(33)*tclk} {vcm}
+ {(33)*tclk+2n} {vcm} {(49)*tclk} {vcm} {(49)*tclk+2n} {vcm-vr} {(65)*tclk} {vcm-vr}
+ {(65)*tclk+2n} {vcm} {(81)*tclk} {vcm} {(81)*tclk+2n} {vcm-vr*8/16} {(97)*tclk} {vcm-vr*8/16}
+ {(97)*tclk+2n} {vcm-vr*4/16} {(113)*tclk} {vcm-vr*4/16} {(113)*tclk+2n} {vcm-vr*6/16}
+ {(129)*tclk} {vcm-vr*6/16} {(129)*tclk+2n} {vcm-vr*7/16} {(145)*tclk} {vcm-vr*7/16}
+ {(145)*tclk+2n} {vcm-x} {(160)*tclk} {vcm-x} {(161)*tclk} {vcm+x} {(209)*tclk} {vcm+x}
+ {(209)*tclk+2n} {vcm} {(225)*tclk} {vcm} {(225)*tclk+2n} {vcm} {(241)*tclk} {vcm}
+ {(241)*tclk+2n} {vcm+vr} {(257)*tclk} {vcm+vr} {(257)*tclk+2n} {vcm} {(273)*tclk} {vcm}
+ {(273)*tclk+2n} {vcm+vr*8/16} {(289)*tclk} {vcm+vr*8/16} {(289)*tclk+2n} {vcm+vr*4/16}
+ {(305)*tclk} {vcm+vr*4/16} {(305)*tclk+2n} {vcm+vr*6/16} {(321)*tclk} {vcm+vr*6/16}
+ {(321)*tclk+2n} {vcm+vr*7/16} {(337)*tclk} {vcm+vr*7/16} {(337)*tclk+2n} {vcm+x}
+ {(352)*tclk} {vcm+x})
rb32 b320 b32 50
vb64 b640 0 pwl(0 {vcm-x} {(17)*tclk} {vcm-x} {(17)*tclk+2n} {vcm} {(33)*tclk} {vcm}
+ {(33)*tclk+2n} {vcm} {(49)*tclk} {vcm} {(49)*tclk+2n} {vcm} {(65)*tclk} {vcm}
+ {(65)*tclk+2n} {vcm} {(81)*tclk} {vcm} {(81)*tclk+2n} {vcm} {(97)*tclk} {vcm}
+ {(97)*tclk+2n} {vcm} {(113)*tclk} {vcm} {(113)*tclk+2n} {vcm} {(129)*tclk} {vcm}
+ {(129)*tclk+2n} {vcm} {(145)*tclk} {vcm} {(145)*tclk+2n} {vcm-x} {(160)*tclk} {vcm-x}
+ {(161)*tclk} {vcm+x} {(209)*tclk} {vcm+x} {(209)*tclk+2n} {vcm} {(225)*tclk} {vcm}
+ {(225)*tclk+2n} {vcm} {(241)*tclk} {vcm} {(241)*tclk+2n} {vcm} {(257)*tclk} {vcm}
+ {(257)*tclk+2n} {vcm} {(273)*tclk} {vcm} {(273)*tclk+2n} {vcm} {(289)*tclk} {vcm}
+ {(289)*tclk+2n} {vcm} {(305)*tclk} {vcm} {(305)*tclk+2n} {vcm} {(321)*tclk} {vcm}
+ {(321)*tclk+2n} {vcm} {(337)*tclk} {vcm} {(337)*tclk+2n} {vcm+x} {(352)*tclk} {vcm+x})
rb64 b640 b64 50
vb128 b1280 0 pwl(0 {vcm-x} {(17)*tclk} {vcm-x} {(17)*tclk+2n} {vcm} {(33)*tclk} {vcm}
+ {(33)*tclk+2n} {vcm} {(49)*tclk} {vcm} {(49)*tclk+2n} {vcm} {(65)*tclk} {vcm}
+ {(65)*tclk+2n} {vcm} {(81)*tclk} {vcm} {(81)*tclk+2n} {vcm} {(97)*tclk} {vcm}
+ {(97)*tclk+2n} {vcm} {(113)*tclk} {vcm} {(113)*tclk+2n} {vcm} {(129)*tclk} {vcm}
+ {(129)*tclk+2n} {vcm} {(145)*tclk} {vcm} {(145)*tclk+2n} {vcm-x} {(160)*tclk} {vcm-x}
+ {(161)*tclk} {vcm+x} {(209)*tclk} {vcm+x} {(209)*tclk+2n} {vcm} {(225)*tclk} {vcm}
+ {(225)*tclk+2n} {vcm} {(241)*tclk} {vcm} {(241)*tclk+2n} {vcm} {(257)*tclk} {vcm}
+ {(257)*tclk+2n} {vcm} {(273)*tclk} {vcm} {(273)*tclk+2n} {vcm} {(289)*tclk} {vcm}
+ {(289)*tclk+2n} {vcm} {(305)*tclk} {vcm} {(305)*tclk+2n} {vcm} {(321)*tclk} {vcm}
+ {(321)*tclk+2n} {vcm} {(337)*tclk} {vcm} {(337)*tclk+2n} {vcm+x} {(352)*tclk} {vcm+x})
rb128 b1280 b128 50
vbh bh0 0 pwl(0 {vcm-x} {(17)*tclk} {vcm-x} {(17)*tclk+2n} {vcm} {(33)*tclk} {vcm}
+ {(33)*tclk+2n} {vcm+vr} {(49)*tclk} {vcm+vr} {(49)*tclk+2n} {vcm+vr} {(65)*tclk} {vcm+vr}
+ {(65)*tclk+2n} {vcm+vr} {(81)*tclk} {vcm+vr} {(81)*tclk+2n} {vcm+vr} {(97)*tclk} {vcm+vr}
+ {(97)*tclk+2n} {vcm+vr} {(113)*tclk} {vcm+vr} {(113)*tclk+2n} {vcm+vr} {(129)*tclk} {vcm+vr}
+ {(129)*tclk+2n} {vcm+vr} {(145)*tclk} {vcm+vr} {(145)*tclk+2n} {vcm-x} {(160)*tclk} {vcm-x}
+ {(161)*tclk} {vcm+x} {(209)*tclk} {vcm+x} {(209)*tclk+2n} {vcm} {(225)*tclk} {vcm}
+ {(225)*tclk+2n} {vcm-vr} {(241)*tclk} {vcm-vr} {(241)*tclk+2n} {vcm-vr} {(257)*tclk} {vcm-vr}
+ {(257)*tclk+2n} {vcm-vr} {(273)*tclk} {vcm-vr} {(273)*tclk+2n} {vcm-vr} {(289)*tclk} {vcm-vr}
+ {(289)*tclk+2n} {vcm-vr} {(305)*tclk} {vcm-vr} {(305)*tclk+2n} {vcm-vr} {(321)*tclk} {vcm-vr}
+ {(321)*tclk+2n} {vcm-vr} {(337)*tclk} {vcm-vr} {(337)*tclk+2n} {vcm+x} {(352)*tclk} {vcm+x})
rbh bh0 bh 50
xcaps top b1 b2 b4 b8 b16 b32 b64 b128 bh seg_caps
xwtop top 0 cparasitic C=150f

* COMPARATOR
xcmp top vcm az gsr acq strobe dec ibc vdd 0 comparator
xwdec dec 0 cparasitic C=20f

.control
set num_threads=1
save v(top) v(xcmp.xloops.xgs.g) v(dec) v(vdd) v(gsr0)
tran 5n 230u

* The threshold is read on the gain stage's input G, which holds both what TOP has lost
* and what G itself has lost. It is referred to TOP by the gain from TOP to G, taken from
* the 50 mV step on CX1 at the end of each frame.
meas tran vddv find v(vdd) at=0
let level = vddv/2
meas tran trelease when v(gsr0)=$&level fall=1
let tclk_s = trelease/13
let first = 1
let worst = -1
foreach base -32 160
  let t0 = ($base+48.8)*tclk_s
  let t1 = ($base+188.5)*tclk_s
  let t2 = ($base+191.5)*tclk_s
  let drift = 1e6
  let g0 = 0
  let g1 = 0
  let g2 = 0
  let top1 = 0
  let top2 = 0
  meas tran g0 find v(xcmp.xloops.xgs.g) at=$&t0
  meas tran g1 find v(xcmp.xloops.xgs.g) at=$&t1
  meas tran g2 find v(xcmp.xloops.xgs.g) at=$&t2
  meas tran top1 find v(top) at=$&t1
  meas tran top2 find v(top) at=$&t2
  let gain = (g2-g1)/(top2-top1)
  let drift = abs(g1-g0)/abs(gain)*1e6
  if first > 0
    echo "drift_neg_uv = $&drift"
    echo "gain_top_to_g = $&gain"
  else
    echo "drift_pos_uv = $&drift"
  end
  if drift > worst
    let worst = drift
  end
  let first = 0
end
echo "drift_uv = $&worst"
.endc

.end
