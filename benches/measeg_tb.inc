* Whole-IP harness: supplies, references, bias, sequencer and core

.include $ROOT/spice/measeg_core.sp
.include $ROOT/spice/seg_array.sp
.include $ROOT/spice/step_array.sp
.include $ROOT/spice/step_buffer.sp
.include $ROOT/spice/comparator.sp

.param tclk={1/fclk}
.param tframe={193*tclk}
.param trst={2*tclk}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u

* REFERENCES
* Each reference comes from the bench through 50 ohm, with no decoupling inside the IP.
vcm0 vcm0 0 {vcm}
rcm vcm0 vcm 50
vrp0 vrp0 0 {vcm+vr}
rrp vrp0 vrp 50
vrn0 vrn0 0 {vcm-vr}
rrn vrn0 vrn 50

* CLOCK AND RESET
* Reset is released in a low half of the clock, so the rising edge at
* trst + tclk/2 starts slot 0, clock 0.
vclk clk_source 0 pulse(0 {vdd} {tclk/2} 150p 150p {tclk/2-150p} {tclk})
rclk clk_source clk 100
cclk clk 0 5f
vrst rst_source 0 pwl(0 0 {trst-tclk/4} 0 {trst-tclk/4+150p} {vdd})
rrst rst_source rst_n 100
crst rst_n 0 5f

* SEQUENCER
* One threshold: with a dead band the bridge outputs unknown between its levels,
* and the logic counts both 0 to X and X to 1 as a rising clock edge.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p)
* Ports in the order of one vector, most significant bit first
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/measeg_seq_cosim"])
ain [dec rst_n clk] [d_dec d_rst_n d_clk] to_logic
aseq [d_dec d_rst_n d_clk]
+ [
+ d_fsx d_dout d_pcm7 d_pcm6 d_pcm5 d_pcm4 d_pcm3 d_pcm2 d_pcm1 d_pcm0 d_pcm_valid d_strobe d_gsr
+ d_az d_brst d_y8n d_y8p d_y8c d_y4n d_y4p d_y4c d_y2n d_y2p d_y2c d_y1n d_y1p d_y1c d_bf128
+ d_bf64 d_bf32 d_bf16 d_bf8 d_bf4 d_bf2 d_bf1 d_rnH d_rpH d_cmH d_inH d_rn128 d_rp128 d_cm128
+ d_in128 d_rn64 d_rp64 d_cm64 d_in64 d_rn32 d_rp32 d_cm32 d_in32 d_rn16 d_rp16 d_cm16 d_in16
+ d_rn8 d_rp8 d_cm8 d_in8 d_rn4 d_rp4 d_cm4 d_in4 d_rn2 d_rp2 d_cm2 d_in2 d_rn1 d_rp1 d_cm1 d_in1
+ ] sequencer
aout [
+ d_fsx d_dout d_pcm7 d_pcm6 d_pcm5 d_pcm4 d_pcm3 d_pcm2 d_pcm1 d_pcm0 d_pcm_valid d_strobe d_gsr
+ d_az d_brst d_y8n d_y8p d_y8c d_y4n d_y4p d_y4c d_y2n d_y2p d_y2c d_y1n d_y1p d_y1c d_bf128
+ d_bf64 d_bf32 d_bf16 d_bf8 d_bf4 d_bf2 d_bf1 d_rnH d_rpH d_cmH d_inH d_rn128 d_rp128 d_cm128
+ d_in128 d_rn64 d_rp64 d_cm64 d_in64 d_rn32 d_rp32 d_cm32 d_in32 d_rn16 d_rp16 d_cm16 d_in16
+ d_rn8 d_rp8 d_cm8 d_in8 d_rn4 d_rp4 d_cm4 d_in4 d_rn2 d_rp2 d_cm2 d_in2 d_rn1 d_rp1 d_cm1 d_in1
+ ]
+ [
+ fsx dout pcm7 pcm6 pcm5 pcm4 pcm3 pcm2 pcm1 pcm0 pcm_valid strobe gsr az brst y8n y8p y8c y4n
+ y4p y4c y2n y2p y2c y1n y1p y1c bf128 bf64 bf32 bf16 bf8 bf4 bf2 bf1 rnH rpH cmH inH rn128 rp128
+ cm128 in128 rn64 rp64 cm64 in64 rn32 rp32 cm32 in32 rn16 rp16 cm16 in16 rn8 rp8 cm8 in8 rn4
+ rp4 cm4 in4 rn2 rp2 cm2 in2 rn1 rp1 cm1 in1
+ ] to_analog

* CORE
xcore vdd 0 vin vcm vrp vrn ibias
+ in1 cm1 rp1 rn1 in2 cm2 rp2 rn2 in4 cm4 rp4 rn4 in8 cm8 rp8 rn8 in16 cm16 rp16 rn16 in32 cm32
+ rp32 rn32 in64 cm64 rp64 rn64 in128 cm128 rp128 rn128 inH cmH rpH rnH bf1 bf2 bf4 bf8 bf16 bf32
+ bf64 bf128 y1c y1p y1n y2c y2p y2n y4c y4p y4n y8c y8p y8n brst az gsr strobe
+ dec measeg_core

* INITIAL CONDITIONS
* The sequencer's outputs are all low at the operating point, before its reset
* takes effect, so every switch is open and these nodes float. They start at VCM.
.ic v(xcore.top)=0.55 v(xcore.sum)=0.55 v(xcore.bufo)=0.55
.ic v(xcore.xseg.b1)=0.55 v(xcore.xseg.b2)=0.55 v(xcore.xseg.b4)=0.55 v(xcore.xseg.b8)=0.55
.ic v(xcore.xseg.b16)=0.55 v(xcore.xseg.b32)=0.55 v(xcore.xseg.b64)=0.55 v(xcore.xseg.b128)=0.55
.ic v(xcore.xseg.bh)=0.55 v(xcore.xstep.by1)=0.55 v(xcore.xstep.by2)=0.55 v(xcore.xstep.by4)=0.55
.ic v(xcore.xstep.by8)=0.55 v(xcore.xcomp.ca)=0.55 v(xcore.xcomp.xloops.xgs.g)=0.55

* OCTET
* Read back from the sequencer's PCM outputs as one number for the measures.
bpcm pcm 0 v={(v(pcm7)>vdd/2)*128+(v(pcm6)>vdd/2)*64+(v(pcm5)>vdd/2)*32+(v(pcm4)>vdd/2)*16+(v(pcm3)>vdd/2)*8+(v(pcm2)>vdd/2)*4+(v(pcm1)>vdd/2)*2+(v(pcm0)>vdd/2)}

* FRAME TIMING
* The clock on which PCM_VALID first rises must be 176 of the first frame.
.meas tran valid_time when v(pcm_valid)={vdd/2} rise=1
.meas tran trst_s param='trst'
.meas tran tclk_s param='tclk'
