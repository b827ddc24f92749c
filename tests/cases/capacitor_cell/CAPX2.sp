* ideal 1.0 fF input pin with a resistive output
.subckt CAPX2 VSS VDD A Y
C0 A VSS 1.0f
R0 Y VSS 1k
.ends
