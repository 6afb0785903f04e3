* model_caps: capacitance of both arrays and of everything else on TOP, by AC current

.include $ROOT/spice/seg_array.sp
.include $ROOT/spice/comparator.sp

* SEGMENT ARRAY
* TOP is driven and every bottom plate returns through its own ammeter, so each
* group's current is its coupling to TOP, wiring included.
vtop top 0 dc {vcm} ac 1
vb1 b1 0 {vcm}
vb2 b2 0 {vcm}
vb4 b4 0 {vcm}
vb8 b8 0 {vcm}
vb16 b16 0 {vcm}
vb32 b32 0 {vcm}
vb64 b64 0 {vcm}
vb128 b128 0 {vcm}
vbh bh 0 {vcm}
xcx top b1 b2 b4 b8 b16 b32 b64 b128 bh seg_caps

* STEP ARRAY
vsum sum 0 dc {vcm} ac 1
vy1 by1 0 {vcm}
vy2 by2 0 {vcm}
vy4 by4 0 {vcm}
vy8 by8 0 {vcm}
vyt byt 0 {vcm}
vbufo bufo 0 {vcm}
xcy sum by1 by2 by4 by8 byt bufo step_caps

* TOP AS THE CORE LOADS IT
* The segment array with its switches and wiring, every bottom on VCM, and the comparator
* in its compare phase. Its two loops keep their operating point through 1 GH inductors,
* as in comp_noise, and a unit AC current into TOP gives TOP's whole capacitance.
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vcm0 vcm0 0 {vcm}
vrp0 vrp0 0 {vcm+vr}
vrn0 vrn0 0 {vcm-vr}
ibias vdd c_ibias 10u
xbias c_ibias c_ibc c_ibb vdd 0 bias
vibb vdd c_ibb 0
rcm vcm0 c_vcm 50
rrp vrp0 c_vrp 50
rrn vrn0 c_vrn 50
xseg c_top c_vcm c_vcm c_vrp c_vrn c_vcm
+ 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0
+ 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0
+ 0 hi 0 0 0 0 hi 0 0 vdd 0 seg_array
xcmp c_top c_vcm hi hi 0 0 c_dec c_ibc c_po c_fb c_go c_gfb c_ca vdd 0 comparator_loops
laz c_po c_fb 1g
lgs c_go c_gfb 1g
lca c_po c_ca 1g
itop 0 c_top dc 0 ac 1

.control
set num_threads=1
ac lin 1 10k 10k
let w = 2*pi*real(frequency)
let cx1 = abs(real(imag(i(vb1))))/w
let cx2 = abs(real(imag(i(vb2))))/w
let cx4 = abs(real(imag(i(vb4))))/w
let cx8 = abs(real(imag(i(vb8))))/w
let cx16 = abs(real(imag(i(vb16))))/w
let cx32 = abs(real(imag(i(vb32))))/w
let cx64 = abs(real(imag(i(vb64))))/w
let cx128 = abs(real(imag(i(vb128))))/w
let cxh = abs(real(imag(i(vbh))))/w
let cy1 = abs(real(imag(i(vy1))))/w
let cy2 = abs(real(imag(i(vy2))))/w
let cy4 = abs(real(imag(i(vy4))))/w
let cy8 = abs(real(imag(i(vy8))))/w
let cyt = abs(real(imag(i(vyt))))/w
let cf = abs(real(imag(i(vbufo))))/w
let ctot = real(imag(1/v(c_top)))/w
print cx1 cx2 cx4 cx8 cx16 cx32 cx64 cx128 cxh
print cy1 cy2 cy4 cy8 cyt cf ctot
.endc

.end
