* ------------------------------------------------------------------------------
* oddloop.sp          Made-up latch cell with a loop of three inverters
* ------------------------------------------------------------------------------
* A, B and C form a ring of three inverters, which D writes while CLK is high,
* and C drives Q through an inverter. No sense of a ring net holds.
.subckt DHLx9_ODD VSS VDD CLK D Q
M0 A CLK D VSS nmos_rvt L=2e-08 nfin=1
M1 B A VSS VSS nmos_rvt L=2e-08 nfin=1
M2 B A VDD VDD pmos_rvt L=2e-08 nfin=1
M3 C B VSS VSS nmos_rvt L=2e-08 nfin=1
M4 C B VDD VDD pmos_rvt L=2e-08 nfin=1
M5 A C VSS VSS nmos_rvt L=2e-08 nfin=1
M6 A C VDD VDD pmos_rvt L=2e-08 nfin=1
M7 Q C VSS VSS nmos_rvt L=2e-08 nfin=1
M8 Q C VDD VDD pmos_rvt L=2e-08 nfin=1
.ends
