* edges6: a quarter step either side of the first level of segments 5, 6 and 7

.include $ROOT/benches/measeg_tb.inc

* INPUTS (x in volts from VCM)
.param x1=35.8456m x2=37.0221m x3=-72.9044m x4=-75.2574m x5=147.0221m x6=151.7279m

* Each input settles in slot 6 of the frame before its own, well after the previous sample.
vsrc vsrc 0 pwl(0 {vcm+x1}
+ {trst+0*tframe+96*tclk} {vcm+x1} {trst+0*tframe+96*tclk+1u} {vcm+x2}
+ {trst+1*tframe+96*tclk} {vcm+x2} {trst+1*tframe+96*tclk+1u} {vcm+x3}
+ {trst+2*tframe+96*tclk} {vcm+x3} {trst+2*tframe+96*tclk+1u} {vcm+x4}
+ {trst+3*tframe+96*tclk} {vcm+x4} {trst+3*tframe+96*tclk+1u} {vcm+x5}
+ {trst+4*tframe+96*tclk} {vcm+x5} {trst+4*tframe+96*tclk+1u} {vcm+x6}
+ )
rsrc vsrc vin 600

.save v(pcm) v(pcm_valid) v(xcore.top) i(vdd)
.tran 20n {trst+6*tframe}

* CODES AND RESIDUES
* TOP is read just before the autozero opens and just before the last strobe.
.meas tran frame1_x_mv param='x1*1000'
.meas tran frame1_octet find v(pcm) at={trst+1*tframe-2*tclk}
.meas tran top_az1 find v(xcore.top) at={trst+0*tframe+45.9*tclk}
.meas tran top_end1 find v(xcore.top) at={trst+0*tframe+172.9*tclk}
.meas tran frame1_residue_mv param='(top_end1-top_az1)*1000'
.meas tran frame2_x_mv param='x2*1000'
.meas tran frame2_octet find v(pcm) at={trst+2*tframe-2*tclk}
.meas tran top_az2 find v(xcore.top) at={trst+1*tframe+45.9*tclk}
.meas tran top_end2 find v(xcore.top) at={trst+1*tframe+172.9*tclk}
.meas tran frame2_residue_mv param='(top_end2-top_az2)*1000'
.meas tran frame3_x_mv param='x3*1000'
.meas tran frame3_octet find v(pcm) at={trst+3*tframe-2*tclk}
.meas tran top_az3 find v(xcore.top) at={trst+2*tframe+45.9*tclk}
.meas tran top_end3 find v(xcore.top) at={trst+2*tframe+172.9*tclk}
.meas tran frame3_residue_mv param='(top_end3-top_az3)*1000'
.meas tran frame4_x_mv param='x4*1000'
.meas tran frame4_octet find v(pcm) at={trst+4*tframe-2*tclk}
.meas tran top_az4 find v(xcore.top) at={trst+3*tframe+45.9*tclk}
.meas tran top_end4 find v(xcore.top) at={trst+3*tframe+172.9*tclk}
.meas tran frame4_residue_mv param='(top_end4-top_az4)*1000'
.meas tran frame5_x_mv param='x5*1000'
.meas tran frame5_octet find v(pcm) at={trst+5*tframe-2*tclk}
.meas tran top_az5 find v(xcore.top) at={trst+4*tframe+45.9*tclk}
.meas tran top_end5 find v(xcore.top) at={trst+4*tframe+172.9*tclk}
.meas tran frame5_residue_mv param='(top_end5-top_az5)*1000'
.meas tran frame6_x_mv param='x6*1000'
.meas tran frame6_octet find v(pcm) at={trst+6*tframe-2*tclk}
.meas tran top_az6 find v(xcore.top) at={trst+5*tframe+45.9*tclk}
.meas tran top_end6 find v(xcore.top) at={trst+5*tframe+172.9*tclk}
.meas tran frame6_residue_mv param='(top_end6-top_az6)*1000'

.end
