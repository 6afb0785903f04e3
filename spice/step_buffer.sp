* Step buffer: two-stage Miller op-amp in the inverting loop through CF, with its reset switch

.subckt step_buffer SUM BUFO VCM BRST IBB VDD VSS

* AMPLIFIER
xamp VCM SUM BUFO IBB VDD VSS buf_amp

* RESET
xrst BRST SUM BUFO VDD VSS tgate
.ends
