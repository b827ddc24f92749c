* DFFHQNx1 storing D = 1 and held with the clock high, whose end voltages start the stopped-clock trials
.include "$model"
.include "$netlist"
.param vdd=0.5 dvthn=0.044 dvthp=0.044
.temp 25
.options klu

vsupply VDD 0 {vdd}
vground VSS 0 0
xdut VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R

* low at the operating point, the clock rises at 20 ps to store D = 1 and then stands high
vclock CLK 0 pwl(0 0 20p 0 25p {vdd})
vdata D 0 {vdd}
cload QN 0 0.72f
.end
