* Measeg core: segment array, step array, step buffer, comparator and bias

.subckt measeg_core VDD VSS VIN VCM VRP VRN IBIAS
+ IN1 CM1 RP1 RN1 IN2 CM2 RP2 RN2 IN4 CM4 RP4 RN4 IN8 CM8 RP8 RN8
+ IN16 CM16 RP16 RN16 IN32 CM32 RP32 RN32 IN64 CM64 RP64 RN64 IN128 CM128 RP128 RN128
+ INH CMH RPH RNH BF1 BF2 BF4 BF8 BF16 BF32 BF64 BF128
+ Y1C Y1P Y1N Y2C Y2P Y2N Y4C Y4P Y4N Y8C Y8P Y8N
+ BRST AZ GSR STROBE DEC

xseg TOP VIN VCM VRP VRN BUFO
+ IN1 CM1 RP1 RN1 BF1 IN2 CM2 RP2 RN2 BF2 IN4 CM4 RP4 RN4 BF4 IN8 CM8 RP8 RN8 BF8
+ IN16 CM16 RP16 RN16 BF16 IN32 CM32 RP32 RN32 BF32 IN64 CM64 RP64 RN64 BF64
+ IN128 CM128 RP128 RN128 BF128 INH CMH RPH RNH VDD VSS seg_array

xstep SUM BUFO VCM VRP VRN Y1C Y1P Y1N Y2C Y2P Y2N Y4C Y4P Y4N Y8C Y8P Y8N VDD VSS step_array

xbuf SUM BUFO VCM BRST IBB VDD VSS step_buffer

* The acquisition capacitance follows the VIN switches of CX128, which open on
* clock 15 of slot 2, one clock after the autozero switch.
xcomp TOP VCM AZ GSR IN128 STROBE DEC IBC VDD VSS comparator

xbias IBIAS IBC IBB VDD VSS bias

* WIRE LOADS
* BUFO runs the length of the segment array to every BFn switch.
xwbufo BUFO VSS cparasitic C=240f
xwibc IBC VSS cparasitic C=20f
xwibb IBB VSS cparasitic C=20f
.ends
