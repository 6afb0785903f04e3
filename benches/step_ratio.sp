* step_ratio: capacitor ratios of the step array, each group's charge onto SUM

* COPIES
* Copy n drives one bottom plate with 1 V AC and holds SUM and the other plates at ground,
* so the current in SUM's source is that plate's capacitance to SUM, wiring included.
vty1 ty1 0 0
vdy1 dy1 0 dc 0 ac 1
xy1 ty1 dy1 0 0 0 0 0 step_caps
vty2 ty2 0 0
vdy2 dy2 0 dc 0 ac 1
xy2 ty2 0 dy2 0 0 0 0 step_caps
vty4 ty4 0 0
vdy4 dy4 0 dc 0 ac 1
xy4 ty4 0 0 dy4 0 0 0 step_caps
vty8 ty8 0 0
vdy8 dy8 0 dc 0 ac 1
xy8 ty8 0 0 0 dy8 0 0 step_caps
vtyt tyt 0 0
vdyt dyt 0 dc 0 ac 1
xyt tyt 0 0 0 0 dyt 0 step_caps
vtf tf 0 0
vdf df 0 dc 0 ac 1
xf tf 0 0 0 0 0 df step_caps

.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cy = vector(4)
let cy[0] = mag(i(vty1))/w
let cy[1] = mag(i(vty2))/w
let cy[2] = mag(i(vty4))/w
let cy[3] = mag(i(vty8))/w
let cyt = mag(i(vtyt))/w
let cf = mag(i(vtf))/w
let bank = cy[0] + cy[1] + cy[2] + cy[3] + cyt
let cu = bank/16

* GROUPS
let weight = vector(4)
let weight[0] = 1
let weight[1] = 2
let weight[2] = 4
let weight[3] = 8
let group_pct = 100*(cy/(weight*cu) - 1)
let cyt_pct = 100*(cyt/cu - 1)
let cf_pct = 100*(cf/bank - 1)
let group_error_pct = vecmax(abs(group_pct))

* LEVELS
* The buffer puts the thrown CY bits over CF onto CX(j+1), so step v of every segment
* moves by that ratio's error times 2^k Cu. Taken in halves of the step (2^k u, u = Cu/32).
let worst = 0
let v = 1
while v < 16
  let b1 = v - 2*floor(v/2)
  let b2 = floor(v/2) - 2*floor(v/4)
  let b4 = floor(v/4) - 2*floor(v/8)
  let b8 = floor(v/8)
  let thrown = b1*cy[0] + b2*cy[1] + b4*cy[2] + b8*cy[3]
  let share = 100*32*abs(thrown/cf - v/16)
  if share > worst
    let worst = share
  end
  let v = v + 1
end
let level_error_pct = worst

let cu_ff = cu*1e15
let cf_pf = cf*1e12
print cu_ff cf_pf cf_pct cyt_pct group_error_pct level_error_pct
let cy1_pct = group_pct[0]
let cy2_pct = group_pct[1]
let cy4_pct = group_pct[2]
let cy8_pct = group_pct[3]
print cy1_pct cy2_pct cy4_pct cy8_pct
.endc

.end
