* comp_step: comparator resolve time on a 37 uV overdrive after a 0.3 V step, both polarities

.include $ROOT/spice/comparator.sp

.param tclk={1/fclk}
.param trela=1u
.param tha={trela+3*tclk}
.param tsa={tha+2u}
.param tacq={tsa+2.2u}
.param trelb={tacq+3u}
.param thb={trelb+3*tclk}
.param tsb={thb+2u}
* Bottom-plate offsets of each polarity. A first run finds what reaches TOP, and a second
* run corrects them to 37 uV there.
.param delta_a=38.5u
.param delta_b=38.5u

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
* Each polarity has its own acquisition, which ends in the frame's order: gain-stage reset,
* autozero, then the VIN switches.
vgsr gsr0 0 pwl(0 {vdd} {trela} {vdd} {trela+150p} 0 {tacq} 0 {tacq+150p} {vdd}
+ {trelb} {vdd} {trelb+150p} 0)
rgsr gsr0 gsr 100
vaz az0 0 pwl(0 {vdd} {trela+tclk} {vdd} {trela+tclk+150p} 0 {tacq} 0 {tacq+150p} {vdd}
+ {trelb+tclk} {vdd} {trelb+tclk+150p} 0)
raz az0 az 100
vacq acq0 0 pwl(0 {vdd} {trela+2*tclk} {vdd} {trela+2*tclk+150p} 0 {tacq} 0 {tacq+150p} {vdd}
+ {trelb+2*tclk} {vdd} {trelb+2*tclk+150p} 0)
racq acq0 acq 100
* Strobes every 50 ns for 2 us after each step, each one a fresh decision
vsta sta 0 pulse(0 {vdd} {tsa+50n} 150p 150p 20n 50n 40)
vstb stb 0 pulse(0 {vdd} {tsb+50n} 150p 150p 20n 50n 40)
bst st0 0 v={v(sta)+v(stb)}
rst st0 strobe 100

* ARRAY
* Sampled at VCM. Polarity A holds TOP 0.3 V high for 2 us and steps to 37 uV below the
* autozero level, polarity B the mirror.
vbot bot0 0 pwl(0 {vcm}
+ {tha} {vcm} {tha+1n} {vcm+0.3-delta_a} {tsa} {vcm+0.3-delta_a} {tsa+1n} {vcm-delta_a}
+ {tacq} {vcm-delta_a} {tacq+1n} {vcm}
+ {thb} {vcm} {thb+1n} {vcm-0.3+delta_b} {tsb} {vcm-0.3+delta_b} {tsb+1n} {vcm+delta_b})
rbot bot0 bot 50
xcaps top bot bot bot bot bot bot bot bot bot seg_caps
xwtop top 0 cparasitic C=150f

* COMPARATOR
xcmp top vcm az gsr acq strobe dec ibc vdd 0 comparator
xwdec dec 0 cparasitic C=20f

.control
set num_threads=1
save v(top) v(dec) i(vdd) v(bot0) v(vdd) v(vcm0) v(strobe) v(xcmp.go) v(xcmp.xloops.gref)

* Three runs. The preamplifier's gate current moves TOP during the 2 us before each step, and
* its output pulls TOP back through the pair's gate-drain capacitance, so the overdrive that
* reaches TOP is found by a secant search on each polarity's offset.
let pass = 1
set da0 = 38.5e-6
set db0 = 38.5e-6
while pass < 4
  tran 2n 16.4u

  * step instants, taken from the bottom-plate drive
  meas tran vddv find v(vdd) at=0
  meas tran vcmv find v(vcm0) at=0
  let level = vcmv+0.15
  meas tran tha when v(bot0)=$&level rise=1
  meas tran tsa when v(bot0)=$&level fall=1
  let level = vcmv-0.15
  meas tran thb when v(bot0)=$&level fall=1
  meas tran tsb when v(bot0)=$&level rise=1

  * levels and overdrive, each against its own autozero level
  let tk = tha-10n
  meas tran top_aza find v(top) at=$&tk
  let tk = thb-10n
  meas tran top_azb find v(top) at=$&tk
  let tk = tsa-10n
  meas tran top_ha find v(top) at=$&tk
  let tk = tsa+2u
  meas tran top_a find v(top) at=$&tk
  let tk = tsb+2u
  meas tran top_b find v(top) at=$&tk
  let alpha = (top_ha-top_a)/0.3
  let overdrive_a_uv = (top_aza-top_a)*1e6
  let overdrive_b_uv = (top_b-top_azb)*1e6

  * offsets for the next run, carried as variables since each run is a new plot
  if pass = 1
    set oa0 = $&overdrive_a_uv
    set ob0 = $&overdrive_b_uv
    let next_a = $da0 + (37 - overdrive_a_uv) * 1e-6 / alpha
    let next_b = $db0 + (37 - overdrive_b_uv) * 1e-6 / alpha
    set da1 = $&next_a
    set db1 = $&next_b
  end
  if pass = 2
    let next_a = $da1 + (37 - overdrive_a_uv) * ($da1 - $da0) / (overdrive_a_uv - $oa0)
    let next_b = $db1 + (37 - overdrive_b_uv) * ($db1 - $db0) / (overdrive_b_uv - $ob0)
  end
  if pass < 3
    alterparam delta_a = $&next_a
    alterparam delta_b = $&next_b
    reset
  end
  let pass = pass+1
end

* comparator supply current at balance, in the first acquisition
meas tran idd avg i(vdd) from=0.2u to=0.9u
let idd_comp_ua = -idd*1e6

* earliest strobe after which every decision is right, polarity A wants DEC high
let ta = 99
let k = 40
let ok = 1
while k > 0
  let tk = tsa + k*50n + 15n
  meas tran dk find v(dec) at=$&tk
  if dk < vddv/2
    let ok = 0
  end
  if ok > 0
    let ta = k*0.05
  end
  let k = k - 1
end

* polarity B wants DEC low
let tb = 99
let k = 40
let ok = 1
while k > 0
  let tk = tsb + k*50n + 15n
  meas tran dk find v(dec) at=$&tk
  if dk > vddv/2
    let ok = 0
  end
  if ok > 0
    let tb = k*0.05
  end
  let k = k - 1
end

let t_resolve_us = ta
if tb > ta
  let t_resolve_us = tb
end
echo "t_resolve_a_us = $&ta"
echo "t_resolve_b_us = $&tb"
echo "t_resolve_us = $&t_resolve_us"
echo "alpha = $&alpha"
echo "overdrive_a_uv = $&overdrive_a_uv"
echo "overdrive_b_uv = $&overdrive_b_uv"
echo "idd_comp_ua = $&idd_comp_ua"

* WAVEFORMS
* Kept in the run folder for the datasheet's resolve plot (doc/plots.py)
wrdata comp_step.txt v(top) v(dec) v(strobe) v(xcmp.go) v(xcmp.xloops.gref) v(bot0)
.endc

.end
