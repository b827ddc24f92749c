* ideal 0.5 fF input pin with a resistive output
.subckt CAPX1 VSS VDD A Y
C0 A VSS 0.5f
R0 Y VSS 1k
.ends
