* ------------------------------------------------------------------------------
* twoloops.sp         Made-up latch cell with two loops before its output
* ------------------------------------------------------------------------------
* D is written into the loop of A and B and into the loop of C and E while CLK
* is high, and a NAND of B and E drives Q, so both loops reach Q.
.subckt DHLx9_TWO VSS VDD CLK D Q
M0 A CLK D VSS nmos_rvt L=2e-08 nfin=1
M1 C CLK D VSS nmos_rvt L=2e-08 nfin=1
M2 B A VSS VSS nmos_rvt L=2e-08 nfin=1
M3 B A VDD VDD pmos_rvt L=2e-08 nfin=1
M4 A B VSS VSS nmos_rvt L=2e-08 nfin=1
M5 A B VDD VDD pmos_rvt L=2e-08 nfin=1
M6 E C VSS VSS nmos_rvt L=2e-08 nfin=1
M7 E C VDD VDD pmos_rvt L=2e-08 nfin=1
M8 C E VSS VSS nmos_rvt L=2e-08 nfin=1
M9 C E VDD VDD pmos_rvt L=2e-08 nfin=1
M10 Q B MID VSS nmos_rvt L=2e-08 nfin=1
M11 MID E VSS VSS nmos_rvt L=2e-08 nfin=1
M12 Q B VDD VDD pmos_rvt L=2e-08 nfin=1
M13 Q E VDD VDD pmos_rvt L=2e-08 nfin=1
.ends
