* convert8: one mid-step input a segment, alternating signs

.include $ROOT/benches/measeg_tb.inc

* INPUTS (x in volts from VCM)
.param x1=0.6618m x2=-1.8015m x3=7.4632m x4=-9.6691m x5=31.1397m x6=-51.7279m x7=147.0221m x8=-210.5515m

* Each input settles in slot 6 of the frame before its own, well after the previous sample.
vsrc vsrc 0 pwl(0 {vcm+x1}
+ {trst+0*tframe+96*tclk} {vcm+x1} {trst+0*tframe+96*tclk+1u} {vcm+x2}
+ {trst+1*tframe+96*tclk} {vcm+x2} {trst+1*tframe+96*tclk+1u} {vcm+x3}
+ {trst+2*tframe+96*tclk} {vcm+x3} {trst+2*tframe+96*tclk+1u} {vcm+x4}
+ {trst+3*tframe+96*tclk} {vcm+x4} {trst+3*tframe+96*tclk+1u} {vcm+x5}
+ {trst+4*tframe+96*tclk} {vcm+x5} {trst+4*tframe+96*tclk+1u} {vcm+x6}
+ {trst+5*tframe+96*tclk} {vcm+x6} {trst+5*tframe+96*tclk+1u} {vcm+x7}
+ {trst+6*tframe+96*tclk} {vcm+x7} {trst+6*tframe+96*tclk+1u} {vcm+x8}
+ )
rsrc vsrc vin 600

.save v(pcm) v(pcm_valid) v(xcore.top) i(vdd)
.tran 20n {trst+8*tframe}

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
.meas tran frame7_x_mv param='x7*1000'
.meas tran frame7_octet find v(pcm) at={trst+7*tframe-2*tclk}
.meas tran top_az7 find v(xcore.top) at={trst+6*tframe+45.9*tclk}
.meas tran top_end7 find v(xcore.top) at={trst+6*tframe+172.9*tclk}
.meas tran frame7_residue_mv param='(top_end7-top_az7)*1000'
.meas tran frame8_x_mv param='x8*1000'
.meas tran frame8_octet find v(pcm) at={trst+8*tframe-2*tclk}
.meas tran top_az8 find v(xcore.top) at={trst+7*tframe+45.9*tclk}
.meas tran top_end8 find v(xcore.top) at={trst+7*tframe+172.9*tclk}
.meas tran frame8_residue_mv param='(top_end8-top_az8)*1000'

* SUPPLY CURRENT
* Whole frames, IBIAS included since its source hangs on VDD.
.meas tran idd_avg avg i(vdd) from={trst} to={trst+8*tframe}
.meas tran idd_ua param='-idd_avg*1e6'

.end
