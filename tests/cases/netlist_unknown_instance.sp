* inverter instantiating a parasitic subcircuit that is not in the file
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y N_A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y N_A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_INVx1_ASAP7_75t_R%A vss A N_A
+ PM_INVx1_ASAP7_75t_R%A
.ends
