* parasitic subcircuit closed, cell subcircuit left open
.subckt PM_INVx1_ASAP7_75t_R%A vss 2 3
r1 2 3 10.3626 $w=1.39e-08 $l=4.95e-08 $layer=M1
.ends

.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y N_A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y N_A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_INVx1_ASAP7_75t_R%A vss A N_A PM_INVx1_ASAP7_75t_R%A
