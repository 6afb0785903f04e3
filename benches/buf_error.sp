* buf_error: step buffer output error over every step code of both signs, step array and CX128 on BUFO

.include $ROOT/spice/step_array.sp
.include $ROOT/spice/step_buffer.sp

* CODE AND TIMING
* Each code is one transient from the reset state. Clock 0 opens the reset, CX128's
* VCM switch and the CY bits that move, clock 1 throws the bits and puts CX128 on
* BUFO, and BUFO is read on clock 13 as the comparator would strobe it. settle_us is
* the time from clock 1 until CX128's bottom plate stays within 0.1% of the largest
* step (15/16 of VR) of its value at the strobe.
.param s=1 v=0
.param tclk={1/fclk} tedge=150p
.param t0=1u t1={t0+tclk} tread={t0+13*tclk}
.csparam tmake={t1}
.csparam tstrobe={tread}
.param b1={v-2*floor(v/2)} b2={floor(v/2)-2*floor(v/4)} b4={floor(v/4)-2*floor(v/8)} b8={floor(v/8)}
.param pos={s>0} neg={s<0}

* SUPPLY, BIAS AND REFERENCES
vdd vdd 0 {vdd}
vddbuf vdd vddbuf 0
ibias vdd ibias 10u
xbias ibias vdd ibb vdd 0 bias
xwibb ibb 0 cparasitic C=20f
vcm0 vcm0 0 {vcm}
rcm vcm0 vcm 50
vrp0 vrp0 0 {vcm+vr}
rrp vrp0 vrp 50
vrn0 vrn0 0 {vcm-vr}
rrn vrn0 vrn 50

* ENABLES
vbrst brst 0 pwl(0 {vdd} {t0} {vdd} {t0+tedge} 0)
vcm128 cm128 0 pwl(0 {vdd} {t0} {vdd} {t0+tedge} 0)
vbf128 bf128 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd})
vy1c y1c 0 pwl(0 {vdd} {t0} {vdd} {t0+tedge} {vdd*(1-b1)})
vy2c y2c 0 pwl(0 {vdd} {t0} {vdd} {t0+tedge} {vdd*(1-b2)})
vy4c y4c 0 pwl(0 {vdd} {t0} {vdd} {t0+tedge} {vdd*(1-b4)})
vy8c y8c 0 pwl(0 {vdd} {t0} {vdd} {t0+tedge} {vdd*(1-b8)})
vy1n y1n 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd*b1*pos})
vy2n y2n 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd*b2*pos})
vy4n y4n 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd*b4*pos})
vy8n y8n 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd*b8*pos})
vy1p y1p 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd*b1*neg})
vy2p y2p 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd*b2*neg})
vy4p y4p 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd*b4*neg})
vy8p y8p 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd*b8*neg})

* BUFFER AND STEP ARRAY
xbuf sum bufo vcm brst ibb vddbuf 0 step_buffer
xstep sum bufo vcm vrp vrn y1c y1p y1n y2c y2p y2n y4c y4p y4n y8c y8p y8n vdd 0 step_array
xwbufo bufo 0 cparasitic C=240f

* CX128
* CX128's top plate is held at VCM, the heaviest load the segment array can put on BUFO.
* The open switches on BUFO and on CX128's bottom plate are left to buf_loop. In a check run
* at ss_1v08_85 they moved BUFO by about 0.1 mV, within the solver's tolerance, and made the
* run four times longer.
xbf128a bf128 bufo b128 vdd 0 tgate
xbf128b bf128 bufo b128 vdd 0 tgate
xbf128c bf128 bufo b128 vdd 0 tgate
xbf128d bf128 bufo b128 vdd 0 tgate
xcm128a cm128 b128 vcm vdd 0 tgate
xcm128b cm128 b128 vcm vdd 0 tgate
xcm128c cm128 b128 vcm vdd 0 tgate
xcm128d cm128 b128 vcm vdd 0 tgate
xcx vcm vcm vcm vcm vcm vcm vcm vcm b128 vcm seg_caps
xwb128 b128 0 cparasitic C=40f

.control
set num_threads=1
save v(bufo) v(b128) i(vddbuf)
let err_mv = 0
let settle_us = 0
let idd_min = 1
let failed = 0
let band = 0.001*0.3*15/16
foreach sign 1 -1
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam s = $sign
    alterparam v = $code
    reset
    * The MIM model's 55 mohm series resistors keep Newton from meeting the default 1 pA
    * current tolerance in some mismatch samples, and the run then crawls. Reset clears options.
    option abstol=1e-11
    tran 10n 9.5u 0 20n
    let vb = -1
    let vs = -1
    let ib = 1
    meas tran vb find v(bufo) at=tstrobe
    meas tran vs find v(b128) at=tstrobe
    meas tran ib avg i(vddbuf) from=0 to=tstrobe
    if vb < 0
      let failed = 1
    end
    if vs < 0
      let failed = 1
    end

    * SETTLING
    * The last sample outside the band, interpolated to the crossing.
    let e = abs(v(b128) - vs)
    let index = vector(length(time))
    let last = vecmax((e gt band)*(time lt tstrobe)*index)
    let ts = 0
    if last > 0
      let ta = time[last]
      let tb = time[last + 1]
      let ea = e[last]
      let eb = e[last + 1]
      let ts = (ta + (tb - ta)*(ea - band)/(ea - eb) - tmake)*1e6
    end

    let ideal = 0.55 + $sign*0.3*$code/16
    let err = abs(vb - ideal)*1000
    echo "code s = $sign v = $code: bufo = $&vb  error_mv = $&err  settle_us = $&ts"
    if err > err_mv
      let err_mv = err
    end
    if ts > settle_us
      let settle_us = ts
    end
    if ib < idd_min
      let idd_min = ib
    end
    destroy all
  end
end
if failed > 0
  let err_mv = 999
  let settle_us = 999
end
let idd_buf_ua = idd_min*1e6
print err_mv settle_us idd_buf_ua
.endc
.end
