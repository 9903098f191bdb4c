* two_nets.sp      Hand-made extracted cell for the wiring sums
* Net A: 1.0 fF and 0.5 fF to the rails, 0.3 fF between two of its own nodes,
* coupled by 0.2 fF and 40 aF to net B. Net B: 0.7 fF to vss.
.subckt PM_TWO%A vss vdd 1 2 3
c1 1 vss 1.0f
c2 2 vdd 0.5f
c3 1 2 0.3f
r1 1 3 10
.ends
.subckt PM_TWO%B vss 1 2
c1 1 vss 0.7f
.ends
.subckt TWO A B VDD VSS
x_PM_TWO%A VSS VDD N_A_1 N_A_2 A PM_TWO%A
x_PM_TWO%B VSS N_B_1 B PM_TWO%B
cc_1 N_A_1 N_B_1 0.2f
cc_2 N_B_1 N_A_2 4e-17
cc_3 N_B_1 B 0.9f
.ends
