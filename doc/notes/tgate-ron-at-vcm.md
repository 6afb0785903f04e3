# Switch on-resistance at VCM, slow corner, cold

A first switch leaf with NMOS and PMOS halves of 2 um at 0.13 um measured 70 kohm at VCM (0.55 V) at
ss_1v08_m40 (scratch `op` run of the leaf alone, schematic). Both halves are barely on there, so CX128
(8.7 pF) would settle with a 600 ns time constant.

The NMOS half carries almost all of the current at VCM. It gave 30 kohm at 4 um and 9.6 kohm at 8 um,
while the PMOS width changed little. We set the NMOS half to 6 um and the PMOS half to 3 um, which keeps
the load on the top-plate switches small.
