source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

# Dummy units have both plates on one net and the schematic has none of them.
ignore shorted cap_cmim
