* buf_loop: step buffer loop gain by Middlebrook's method, step loop into CX128 and reset follower

.include $ROOT/spice/step_array.sp
.include $ROOT/spice/step_buffer.sp

* ONE LOOP WITH ITS LOADS
* The loop is broken at SUM, between the amplifier's inverting input (SUMB) and the
* array side (SUMA). The buffer's own reset switch stays open, and a second switch leaf
* from SUMA to BUFO stands for it when RSTEN is high, so that the break cuts every path.
* LDC closes the loop at DC only. Its series source sets BUFO's level as a throw would.
.subckt rig SUMB SUMA BUFO VDD RSTEN BFEN shift=0
vcm0 vcm0 0 {vcm}
rcm vcm0 VCM 50
vrp0 vrp0 0 {vcm+vr}
rrp vrp0 VRP 50
vrn0 vrn0 0 {vcm-vr}
rrn vrn0 VRN 50
ibias VDD ibias 10u
xbias ibias VDD ibb VDD 0 bias
xbuf SUMB BUFO VCM 0 ibb VDD 0 step_buffer
xstep SUMA BUFO VCM VRP VRN VDD 0 0 VDD 0 0 VDD 0 0 VDD 0 0 VDD 0 step_array
xrst RSTEN SUMA BUFO VDD 0 tgate
ldc BUFO ndc 1G
vshift ndc SUMA {shift}

* CX128 and the switches on BUFO and on its bottom plate. In the follower state
* CX128 sits on VCM, as from clock 1 of slot 11.
xbf128a BFEN BUFO b128 VDD 0 tgate
xbf128b BFEN BUFO b128 VDD 0 tgate
xbf128c BFEN BUFO b128 VDD 0 tgate
xbf128d BFEN BUFO b128 VDD 0 tgate
xcx VCM VCM VCM VCM VCM VCM VCM VCM b128 VCM seg_caps
xwb128 b128 0 cparasitic C=40f
xin128a 0 b128 VCM VDD 0 tgate
xin128b 0 b128 VCM VDD 0 tgate
xin128c 0 b128 VCM VDD 0 tgate
xin128d 0 b128 VCM VDD 0 tgate
xcm128a RSTEN b128 VCM VDD 0 tgate
xcm128b RSTEN b128 VCM VDD 0 tgate
xcm128c RSTEN b128 VCM VDD 0 tgate
xcm128d RSTEN b128 VCM VDD 0 tgate
xrp128 0 b128 VRP VDD 0 tgate
xrn128 0 b128 VRN VDD 0 tgate
xbf1 0 BUFO VCM VDD 0 tgate
xbf2 0 BUFO VCM VDD 0 tgate
xbf4 0 BUFO VCM VDD 0 tgate
xbf8 0 BUFO VCM VDD 0 tgate
xbf16 0 BUFO VCM VDD 0 tgate
xbf32 0 BUFO VCM VDD 0 tgate
xbf64a 0 BUFO VCM VDD 0 tgate
xbf64b 0 BUFO VCM VDD 0 tgate
xbf64c 0 BUFO VCM VDD 0 tgate
xwbufo BUFO 0 cparasitic C=240f
.ends

* SUPPLY
vdd vdd 0 {vdd}

* STATES
* Step loop into CX128 at BUFO = VCM and at both ends of the output range, and the
* reset follower with CX128 off BUFO. Each state has a voltage-injection copy (v) and
* a current-injection copy (i).
.param top={vr*15/16} vlo={-vr*15/16}
xmidv sumbmidv sumamidv bufomidv vdd 0 vdd rig shift=0
vinjmidv sumbmidv sumamidv dc 0 ac 1
xmidi sumbmidi sumamidi bufomidi vdd 0 vdd rig shift=0
vfmidi nmidi sumbmidi 0
vrmidi nmidi sumamidi 0
iinjmidi 0 nmidi dc 0 ac 1

xhighv sumbhighv sumahighv bufohighv vdd 0 vdd rig shift={top}
vinjhighv sumbhighv sumahighv dc 0 ac 1
xhighi sumbhighi sumahighi bufohighi vdd 0 vdd rig shift={top}
vfhighi nhighi sumbhighi 0
vrhighi nhighi sumahighi 0
iinjhighi 0 nhighi dc 0 ac 1

xlowv sumblowv sumalowv bufolowv vdd 0 vdd rig shift={vlo}
vinjlowv sumblowv sumalowv dc 0 ac 1
xlowi sumblowi sumalowi bufolowi vdd 0 vdd rig shift={vlo}
vflowi nlowi sumblowi 0
vrlowi nlowi sumalowi 0
iinjlowi 0 nlowi dc 0 ac 1

xfollowv sumbfollowv sumafollowv bufofollowv vdd vdd 0 rig shift=0
vinjfollowv sumbfollowv sumafollowv dc 0 ac 1
xfollowi sumbfollowi sumafollowi bufofollowi vdd vdd 0 rig shift=0
vffollowi nfollowi sumbfollowi 0
vrfollowi nfollowi sumafollowi 0
iinjfollowi 0 nfollowi dc 0 ac 1

.control
set num_threads=1
save v(sumbmidv) v(sumamidv) i(vfmidi) i(vrmidi) v(sumbhighv) v(sumahighv) i(vfhighi) i(vrhighi)
+ v(sumblowv) v(sumalowv) i(vflowi) i(vrlowi) v(sumbfollowv) v(sumafollowv) i(vffollowi) i(vrfollowi)
ac dec 40 100 1G

* MIDDLEBROOK LOOP GAIN
let pm_deg = 999
foreach state mid high low follow
  let tv = -v(suma{$state}v)/v(sumb{$state}v)
  let ti = i(vr{$state}i)/i(vf{$state}i)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let crossover_hz = -1
  let phase_deg = 0
  let gain_10khz_db = -999
  meas ac crossover_hz when tdb=0 fall=1
  meas ac phase_deg find tph at=crossover_hz
  let phase_10khz_deg = 999
  meas ac gain_10khz_db find tdb at=10k
  meas ac phase_10khz_deg find tph at=10k
  let pm = 180 + phase_deg
  if crossover_hz < 0
    let pm = -999
  end
  * Above the dominant pole a sound loop lags by about 90 degrees. The reset switch's
  * leakage closes a second loop below a few hundred hertz at 85 C, so the check is made here.
  if abs(phase_10khz_deg + 90) > 60
    let pm = -999
  end
  echo "pm_{$state}_deg = $&pm"
  if pm < pm_deg
    let pm_deg = pm
  end
end
print pm_deg
.endc
.end
