* cell subcircuit holding parasitics only
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
r1 A Y 10.3626
.ends
