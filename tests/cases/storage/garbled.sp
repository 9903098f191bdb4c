* ------------------------------------------------------------------------------
* garbled.sp          Made-up latch cell with a device line cut short
* ------------------------------------------------------------------------------
.subckt DHLx9_GARBLED VSS VDD CLK D Q
M0 A CLK D VSS nmos_rvt L=2e-08 nfin=1
M1 B A VSS VSS nmos_rvt L=2e-08 nfin=1
M2 B A
M3 A B VSS VSS nmos_rvt L=2e-08 nfin=1
M4 A B VDD VDD pmos_rvt L=2e-08 nfin=1
M5 Q A VSS VSS nmos_rvt L=2e-08 nfin=1
M6 Q A VDD VDD pmos_rvt L=2e-08 nfin=1
.ends
