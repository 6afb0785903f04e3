* Segment array: CX1..CX128 and CXH on TOP, bottom-plate switches per group
* Enables per group n: INn to VIN, CMn to VCM, RPn to VRP, RNn to VRN, BFn to BUFO (none for CXH)

.subckt seg_array TOP VIN VCM VRP VRN BUFO
+ IN1 CM1 RP1 RN1 BF1 IN2 CM2 RP2 RN2 BF2 IN4 CM4 RP4 RN4 BF4 IN8 CM8 RP8 RN8 BF8
+ IN16 CM16 RP16 RN16 BF16 IN32 CM32 RP32 RN32 BF32 IN64 CM64 RP64 RN64 BF64
+ IN128 CM128 RP128 RN128 BF128 INH CMH RPH RNH VDD VSS

* CAPACITORS
xcaps TOP B1 B2 B4 B8 B16 B32 B64 B128 BH seg_caps

* SWITCHES, GROUP 1
xi1 IN1 B1 VIN VDD VSS tgate
xc1 CM1 B1 VCM VDD VSS tgate
xp1 RP1 B1 VRP VDD VSS tgate
xn1 RN1 B1 VRN VDD VSS tgate
xb1 BF1 B1 BUFO VDD VSS tgate

* GROUP 2
xi2 IN2 B2 VIN VDD VSS tgate
xc2 CM2 B2 VCM VDD VSS tgate
xp2 RP2 B2 VRP VDD VSS tgate
xn2 RN2 B2 VRN VDD VSS tgate
xb2 BF2 B2 BUFO VDD VSS tgate

* GROUP 4
xi4 IN4 B4 VIN VDD VSS tgate
xc4 CM4 B4 VCM VDD VSS tgate
xp4 RP4 B4 VRP VDD VSS tgate
xn4 RN4 B4 VRN VDD VSS tgate
xb4 BF4 B4 BUFO VDD VSS tgate

* GROUP 8
xi8 IN8 B8 VIN VDD VSS tgate
xc8 CM8 B8 VCM VDD VSS tgate
xp8 RP8 B8 VRP VDD VSS tgate
xn8 RN8 B8 VRN VDD VSS tgate
xb8 BF8 B8 BUFO VDD VSS tgate

* GROUP 16
xi16 IN16 B16 VIN VDD VSS tgate
xc16 CM16 B16 VCM VDD VSS tgate
xp16 RP16 B16 VRP VDD VSS tgate
xn16 RN16 B16 VRN VDD VSS tgate
xb16 BF16 B16 BUFO VDD VSS tgate

* GROUP 32
xi32 IN32 B32 VIN VDD VSS tgate
xc32 CM32 B32 VCM VDD VSS tgate
xp32 RP32 B32 VRP VDD VSS tgate
xn32 RN32 B32 VRN VDD VSS tgate
xb32 BF32 B32 BUFO VDD VSS tgate

* GROUP 64
* VIN, VCM and BUFO switches in three parallel leaves, so CX64 settles in about
* the time of the smaller groups through one leaf.
xi64a IN64 B64 VIN VDD VSS tgate
xi64b IN64 B64 VIN VDD VSS tgate
xi64c IN64 B64 VIN VDD VSS tgate
xc64a CM64 B64 VCM VDD VSS tgate
xc64b CM64 B64 VCM VDD VSS tgate
xc64c CM64 B64 VCM VDD VSS tgate
xp64 RP64 B64 VRP VDD VSS tgate
xn64 RN64 B64 VRN VDD VSS tgate
xb64a BF64 B64 BUFO VDD VSS tgate
xb64b BF64 B64 BUFO VDD VSS tgate
xb64c BF64 B64 BUFO VDD VSS tgate

* GROUP 128
* Four parallel leaves on VIN, VCM and BUFO. The reference switches stay single,
* because VRP and VRN keep one half of the gate well on.
xi128a IN128 B128 VIN VDD VSS tgate
xi128b IN128 B128 VIN VDD VSS tgate
xi128c IN128 B128 VIN VDD VSS tgate
xi128d IN128 B128 VIN VDD VSS tgate
xc128a CM128 B128 VCM VDD VSS tgate
xc128b CM128 B128 VCM VDD VSS tgate
xc128c CM128 B128 VCM VDD VSS tgate
xc128d CM128 B128 VCM VDD VSS tgate
xp128 RP128 B128 VRP VDD VSS tgate
xn128 RN128 B128 VRN VDD VSS tgate
xb128a BF128 B128 BUFO VDD VSS tgate
xb128b BF128 B128 BUFO VDD VSS tgate
xb128c BF128 B128 BUFO VDD VSS tgate
xb128d BF128 B128 BUFO VDD VSS tgate

* ZERO SHIFT
xih INH BH VIN VDD VSS tgate
xch CMH BH VCM VDD VSS tgate
xph RPH BH VRP VDD VSS tgate
xnh RNH BH VRN VDD VSS tgate

* WIRE LOADS
* The array's plates and its own wiring come from its extraction. These are the
* runs from its pins to the switch bank, and TOP's run to the comparator.
xwt TOP VSS cparasitic C=100f
xw1 B1 VSS cparasitic C=20f
xw2 B2 VSS cparasitic C=20f
xw4 B4 VSS cparasitic C=20f
xw8 B8 VSS cparasitic C=20f
xw16 B16 VSS cparasitic C=20f
xw32 B32 VSS cparasitic C=20f
xw64 B64 VSS cparasitic C=30f
xw128 B128 VSS cparasitic C=40f
xwh BH VSS cparasitic C=10f
.ends
