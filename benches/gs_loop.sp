* gs_loop: loop gain of the gain stage in its reset, acquisition state

.include $ROOT/spice/comparator.sp
.include $ROOT/spice/seg_array.sp

* SUPPLIES, BIAS AND REFERENCES
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vcm0 vcm0 0 {vcm}
vrp0 vrp0 0 {vcm+vr}
vrn0 vrn0 0 {vcm-vr}
vin0 vin0 0 {vcm}
vhi hi 0 {vdd}

* ONE COPY OF THE LOOP
* Acquisition: AZ, GSR and ACQ closed, every CX bottom on VIN through its switch. The loop is
* opened between the gain-stage output GO and its reset switch GFB, with a series voltage
* probe and a shunt current probe (Tian's method).
.subckt gs_state VCM0 VRP0 VRN0 VIN0 HI VDD IBIAS va=0 ia=0
rcm VCM0 vcm 50
rrp VRP0 vrp 50
rrn VRN0 vrn 50
rin VIN0 vin 600
xseg top vin vcm vrp vrn vcm
+ HI 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0
+ HI 0 0 0 0 HI 0 0 0 0 HI 0 0 0 0
+ HI 0 0 0 0 HI 0 0 0 VDD 0 seg_array
xbias IBIAS ibc ibb VDD 0 bias
vibb VDD ibb 0
xcmp top vcm HI HI HI 0 dec ibc po po go gfb ca VDD 0 comparator_loops
vprobe go n1 0
vtest n1 gfb dc 0 ac {va}
itest 0 gfb dc 0 ac {ia}
.ends

* The bias leaf's mirror is shared by both copies, so each has its own IBIAS source.
ibias2 vdd ibias2 10u
xv vcm0 vrp0 vrn0 vin0 hi vdd ibias gs_state va=1 ia=0
xi vcm0 vrp0 vrn0 vin0 hi vdd ibias2 gs_state va=0 ia=1

.control
set num_threads=1
save v(xv.gfb) v(xi.gfb) i(v.xv.vprobe) i(v.xi.vprobe)
ac dec 40 10 1g

* Tian's loop gain, from the voltage-probe copy (B, D) and the current-probe copy (A, C)
let b = i(v.xv.vprobe)
let d = v(xv.gfb)
let c = v(xi.gfb)
let t = (c*b-d-d*d)/(d*d-c*b)
let mag = abs(t)
let phase = 180/pi*cph(t)
let dc_db = db(mag[0]+1e-12)

let phu = -360
let fu = 0
meas ac fu when mag=1 fall=1
meas ac phu find phase when mag=1 fall=1
let pm_deg = 180+phu
let fu_mhz = fu/1e6
echo "dc_gain_db = $&dc_db"
echo "unity_mhz = $&fu_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end
