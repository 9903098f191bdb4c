* ------------------------------------------------------------------------------
* latch.sp            Made-up latch, open while CLK is high
* ------------------------------------------------------------------------------
* D passes to X through a transmission gate, X drives Y and Y drives Q, and a
* clocked inverter from Y holds X while CLK is low, so X carries IQ and Y !IQ.
* The lowest gate number of X comes last in the file and that of Y first.
.subckt PM_DHLx9_CASE%CLK vss 1 2 3 4 5
c1 1 vss 0.05f
r1 1 2 2.0
r2 2 3 2.0
r3 3 4 2.0
r4 4 5 2.0
.ends

.subckt PM_DHLx9_CASE%CLKB vss 1 2 3 4
c1 1 vss 0.05f
r1 1 2 2.0
r2 2 3 2.0
r3 3 4 2.0
.ends

.subckt PM_DHLx9_CASE%D vss 1 2 3
c1 1 vss 0.05f
r1 1 2 2.0
r2 1 3 2.0
.ends

.subckt PM_DHLx9_CASE%X vss 1 2 3 4 5 6
c1 3 vss 0.05f
r1 1 2 2.0
r2 2 3 2.0
r3 3 4 2.0
r4 4 5 2.0
+ $X=0.1 $Y=0.2
r5 5 6 2.0
.ends

.subckt PM_DHLx9_CASE%Y vss 1 2 3 4 5 6
c1 1 vss 0.05f
r1 1 2 2.0
r2 1 3 2.0
r3 1 4 2.0
r4 1 5 2.0
r5 1 6 2.0
.ends

.subckt PM_DHLx9_CASE%Q vss 1 2 3
c1 1 vss 0.05f
r1 1 2 2.0
r2 2 3 2.0
.ends

.subckt DHLx9_CASE Q VDD D VSS
+ CLK
M14 N_M14_d N_M14_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M15 N_M15_d N_M15_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 N_M1_d N_M1_g N_M1_s VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M2 N_M2_d N_M2_g N_M2_s VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M10 N_M10_d N_M10_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M3 N_M3_d N_M3_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M5 N_M5_d N_M5_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M6 N_M6_d N_M6_g N_M5_d VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M7 N_M7_d N_M7_g N_M8_d VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M8 N_M8_d N_M8_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08
+ nfin=1
M12 N_M12_d N_M12_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M13 N_M13_d N_M13_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
x_PM_DHLx9_CASE%CLK vss CLK N_M14_g N_M15_g N_M1_g N_M7_g PM_DHLx9_CASE%CLK
x_PM_DHLx9_CASE%CLKB vss N_M14_d N_M15_d N_M2_g N_M6_g PM_DHLx9_CASE%CLKB
x_PM_DHLx9_CASE%D vss D N_M1_s N_M2_s PM_DHLx9_CASE%D
x_PM_DHLx9_CASE%X vss N_M1_d N_M2_d N_M10_g N_M3_g N_M6_d N_M7_d
+ PM_DHLx9_CASE%X
x_PM_DHLx9_CASE%Y vss N_M5_g N_M10_d N_M3_d N_M8_g N_M12_g N_M13_g
+ PM_DHLx9_CASE%Y
x_PM_DHLx9_CASE%Q vss Q N_M12_d N_M13_d PM_DHLx9_CASE%Q
cc_1 N_M10_g N_M12_g 0.01f
.ends
