* Step array: CY1..CY8 and CYT on SUM, CF from SUM to BUFO, bottom-plate switches per group

.subckt step_array SUM BUFO VCM VRP VRN Y1C Y1P Y1N Y2C Y2P Y2N Y4C Y4P Y4N Y8C Y8P Y8N VDD VSS

* CAPACITORS
* CYT has no switch and sits on VCM, so the bank holds 16 units against the 16 of CF.
xcaps SUM BY1 BY2 BY4 BY8 VCM BUFO step_caps

* SWITCHES, GROUP 1
xc1 Y1C BY1 VCM VDD VSS tgate
xp1 Y1P BY1 VRP VDD VSS tgate
xn1 Y1N BY1 VRN VDD VSS tgate

* GROUP 2
xc2 Y2C BY2 VCM VDD VSS tgate
xp2 Y2P BY2 VRP VDD VSS tgate
xn2 Y2N BY2 VRN VDD VSS tgate

* GROUP 4
xc4 Y4C BY4 VCM VDD VSS tgate
xp4 Y4P BY4 VRP VDD VSS tgate
xn4 Y4N BY4 VRN VDD VSS tgate

* GROUP 8
xc8 Y8C BY8 VCM VDD VSS tgate
xp8 Y8P BY8 VRP VDD VSS tgate
xn8 Y8N BY8 VRN VDD VSS tgate

* WIRE LOADS
* The array's plates and its own wiring come from its extraction. These are the
* runs from its pins to the switches and to the buffer.
xws SUM VSS cparasitic C=30f
xw1 BY1 VSS cparasitic C=10f
xw2 BY2 VSS cparasitic C=10f
xw4 BY4 VSS cparasitic C=10f
xw8 BY8 VSS cparasitic C=10f
xwf BUFO VSS cparasitic C=30f
.ends
