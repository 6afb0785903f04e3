* convert1: one input, for make convert

.include $ROOT/benches/measeg_tb.inc

* INPUT (x in volts from VCM)
.param xin=0.2113
vsrc vsrc 0 {vcm+xin}
rsrc vsrc vin 600

.save v(pcm) v(pcm_valid) v(xcore.top) i(vdd)
.tran 20n {trst+tframe}

* CODE AND RESIDUE
* TOP is read just before the autozero opens and just before the last strobe.
.meas tran frame1_x_mv param='xin*1000'
.meas tran frame1_octet find v(pcm) at={trst+tframe-2*tclk}
.meas tran top_az1 find v(xcore.top) at={trst+45.9*tclk}
.meas tran top_end1 find v(xcore.top) at={trst+172.9*tclk}
.meas tran frame1_residue_mv param='(top_end1-top_az1)*1000'

.end
