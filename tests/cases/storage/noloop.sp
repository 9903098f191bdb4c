* ------------------------------------------------------------------------------
* noloop.sp           Made-up latch cell without a storage loop
* ------------------------------------------------------------------------------
* D reaches Q through two inverters, and CLK only drives an inverter.
.subckt DHLx9_NOLOOP VSS VDD CLK D Q
M0 CLKB CLK VSS VSS nmos_rvt L=2e-08 nfin=1
M1 CLKB CLK VDD VDD pmos_rvt L=2e-08 nfin=1
M2 DB D VSS VSS nmos_rvt L=2e-08 nfin=1
M3 DB D VDD VDD pmos_rvt L=2e-08 nfin=1
M4 Q DB VSS VSS nmos_rvt L=2e-08 nfin=1
M5 Q DB VDD VDD pmos_rvt L=2e-08 nfin=1
.ends
