* seg_ratio: capacitor ratios of the segment array, each group's charge onto TOP

* COPIES
* Copy n drives one bottom plate with 1 V AC and holds TOP and the other plates at ground,
* so the current in TOP's source is that plate's capacitance to TOP, wiring included.
vt1 t1 0 0
vd1 d1 0 dc 0 ac 1
x1 t1 d1 0 0 0 0 0 0 0 0 seg_caps
vt2 t2 0 0
vd2 d2 0 dc 0 ac 1
x2 t2 0 d2 0 0 0 0 0 0 0 seg_caps
vt4 t4 0 0
vd4 d4 0 dc 0 ac 1
x4 t4 0 0 d4 0 0 0 0 0 0 seg_caps
vt8 t8 0 0
vd8 d8 0 dc 0 ac 1
x8 t8 0 0 0 d8 0 0 0 0 0 seg_caps
vt16 t16 0 0
vd16 d16 0 dc 0 ac 1
x16 t16 0 0 0 0 d16 0 0 0 0 seg_caps
vt32 t32 0 0
vd32 d32 0 dc 0 ac 1
x32 t32 0 0 0 0 0 d32 0 0 0 seg_caps
vt64 t64 0 0
vd64 d64 0 dc 0 ac 1
x64 t64 0 0 0 0 0 0 d64 0 0 seg_caps
vt128 t128 0 0
vd128 d128 0 dc 0 ac 1
x128 t128 0 0 0 0 0 0 0 d128 0 seg_caps
vth th 0 0
vdh dh 0 dc 0 ac 1
xh th 0 0 0 0 0 0 0 0 dh seg_caps

.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let c = vector(8)
let c[0] = mag(i(vt1))/w
let c[1] = mag(i(vt2))/w
let c[2] = mag(i(vt4))/w
let c[3] = mag(i(vt8))/w
let c[4] = mag(i(vt16))/w
let c[5] = mag(i(vt32))/w
let c[6] = mag(i(vt64))/w
let c[7] = mag(i(vt128))/w
let ch = mag(i(vth))/w
let cu = mean(c)*8/255

* GROUPS
* Each group against its own multiple of the mean unit, and CXH against a 32nd of it.
let weight = vector(8)
let k = 0
let p = 1
while k < 8
  let weight[k] = p
  let k = k + 1
  let p = 2*p
end
let group_pct = 100*(c/(weight*cu) - 1)
let cxh_pct = 100*(32*ch/cu - 1)
let group_error_pct = vecmax(abs(group_pct))

* LEVELS
* Segment k's boundary is CX1 to CX(2^k)/2 together, its steps are sixteenths of CX(2^k),
* and CXH shifts every level down by one unit u = Cu/32. The error of each level, less
* the common scale, is taken in halves of that segment's step (2^k u).
let worst = 0
let k = 0
let p = 1
let boundary = 0
while k < 8
  let v = 0
  while v < 16
    if k > 0 | v > 0
      let level = 32*(boundary + c[k]*v/16 - ch)/cu
      let ideal = 32*(p - 1) + 2*p*v - 1
      let share = 100*abs(level - ideal)/p
      if share > worst
        let worst = share
      end
    end
    let v = v + 1
  end
  let boundary = boundary + c[k]
  let k = k + 1
  let p = 2*p
end
let level_error_pct = worst

let cu_ff = cu*1e15
let ct_pf = (255*cu + ch)*1e12
print cu_ff ct_pf cxh_pct group_error_pct level_error_pct
let cx1_pct = group_pct[0]
let cx2_pct = group_pct[1]
let cx4_pct = group_pct[2]
let cx8_pct = group_pct[3]
let cx16_pct = group_pct[4]
let cx32_pct = group_pct[5]
let cx64_pct = group_pct[6]
let cx128_pct = group_pct[7]
print cx1_pct cx2_pct cx4_pct cx8_pct cx16_pct cx32_pct cx64_pct cx128_pct
.endc

.end
