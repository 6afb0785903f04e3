* comp_noise: comparator noise referred to TOP, compare phase and acquisition state

.include $ROOT/spice/comparator.sp
.include $ROOT/spice/seg_array.sp

* SUPPLIES, BIAS AND REFERENCES
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vcm0 vcm0 0 {vcm}
vrp0 vrp0 0 {vcm+vr}
vrn0 vrn0 0 {vcm-vr}

* COMPARE PHASE
* CX bottoms on VCM, the noise input in series with that reference. The two loops keep their
* operating point through 1 GH inductors, which are open from 2 kHz up. ACQ is open, and the
* acquisition capacitor keeps its level through a third one.
ibiasc vdd c_ibias 10u
xbiasc c_ibias c_ibc c_ibb vdd 0 bias
vibbc vdd c_ibb 0
vbc c_bot0 vcm0 dc 0 ac 1
rcmc c_bot0 c_vcmb 50
rcm2c vcm0 c_vcm 50
rrpc vrp0 c_vrp 50
rrnc vrn0 c_vrn 50
xsegc c_top c_vcm c_vcmb c_vrp c_vrn c_vcm
+ 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0
+ 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0
+ 0 hi 0 0 0 0 hi 0 0 vdd 0 seg_array
xcmpc c_top c_vcm hi hi 0 0 c_dec c_ibc c_po c_fb c_go c_gfb c_ca vdd 0 comparator_loops
laz c_po c_fb 1g
lgs c_go c_gfb 1g
lca c_po c_ca 1g

* ACQUISITION STATE
* AZ, GSR and ACQ closed, CX bottoms on VIN through their switches and 600 ohm. The noise
* input is the source behind the 600 ohm.
ibiasa vdd a_ibias 10u
xbiasa a_ibias a_ibc a_ibb vdd 0 bias
vibba vdd a_ibb 0
vina a_vin0 0 dc {vcm} ac 1
rina a_vin0 a_vin 600
rcma vcm0 a_vcm 50
rrpa vrp0 a_vrp 50
rrna vrn0 a_vrn 50
xsega a_top a_vin a_vcm a_vrp a_vrn a_vcm
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0
+ hi 0 0 0 0 hi 0 0 0 vdd 0 seg_array
xcmpa a_top a_vcm hi hi hi 0 a_dec a_ibc a_po a_po a_go a_go a_ca vdd 0 comparator_loops

* STORED LEVEL
* The gain stage trips where the charge frozen on its input at the reset release returns.
* Referred to the preamplifier output that is G (CC+CG)/CC - PO, with CC 1.19 pF and CG 0.80 pF.
estore a_store 0 poly(2) xcmpa.xgs.g 0 a_po 0 0 1.672 -1

.control
set num_threads=1

* compare-phase gains at 2 kHz, TOP to the latch inputs and TOP to the preamplifier output
ac lin 1 2k 2k
let gain = abs(v(xcmpc.xlat.lp)-v(xcmpc.xlat.lm))/abs(v(c_top))
let a1 = abs(v(c_po))/abs(v(c_top))
set gain = $&gain
set a1 = $&a1
let gain_db = db(gain)
let a1_db = db(a1)
echo "gain_db = $&gain_db"
echo "preamp_gain_db = $&a1_db"

* compare-phase noise at the latch inputs over the gain
noise v(xcmpc.xlat.lp, xcmpc.xlat.lm) vbc dec 20 2k 10meg
setplot noise2
let vn_compare_uv = onoise_total/$gain*1e6
echo "vn_compare_uv = $&vn_compare_uv"

* stored level over the preamplifier gain
noise v(a_store) vina dec 20 2k 10meg
setplot noise4
let vn_stored_uv = onoise_total/$a1*1e6
echo "vn_stored_uv = $&vn_stored_uv"

* noise held on TOP, device by device, for the post script
noise v(a_top) vina dec 20 2k 10meg 1
setplot noise6
print all > noise_top.txt
.endc

.end
