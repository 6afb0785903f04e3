* slew1: a ramp through VCM at the steepest slope of a 3.4 kHz, 0.3 V-peak tone

.include $ROOT/benches/measeg_tb.inc

* INPUT
* 2 pi 3.4 kHz 0.3 V = 6.41 V/ms. Frame 1 ramps up and frame 2 down, each
* crossing VCM at the nominal autozero release (slot 2, clock 14) and held
* flat from 20 us after it, inside the full scale.
.param slope=6.41e3
.param tcross1={trst+46.5*tclk}
.param tcross2={trst+tframe+46.5*tclk}
.param span=20u
vsrc vsrc 0 pwl(0 {vcm-slope*span}
+ {tcross1-span} {vcm-slope*span} {tcross1+span} {vcm+slope*span}
+ {tcross2-span} {vcm+slope*span} {tcross2+span} {vcm-slope*span}
+ )
rsrc vsrc vin 600

.save v(pcm) v(pcm_valid) v(xcore.xcomp.xloops.xpre.azn)
.tran 20n {trst+2*tframe}

* CODES AND THE AUTOZERO EDGE
* The edge is taken on the autozero switch's own gate, after its driver.
.meas tran slope_v_per_s param='slope'
.meas tran frame1_cross_s param='tcross1'
.meas tran frame1_octet find v(pcm) at={trst+1*tframe-2*tclk}
.meas tran frame1_az_s when v(xcore.xcomp.xloops.xpre.azn)={vdd/2} fall=1
.meas tran frame2_cross_s param='tcross2'
.meas tran frame2_octet find v(pcm) at={trst+2*tframe-2*tclk}
.meas tran frame2_az_s when v(xcore.xcomp.xloops.xpre.azn)={vdd/2} fall=2

.end
