* setup and hold sweep of DHLx1 against its closing edge after an initialising open phase
.include "$model"
.include "$netlist"
.param vdd=0.7 dvthn=0 dvthp=0 first=0 second=1 tdata=2n tclose=1n
.temp 25
.options klu

vsupply VDD 0 {vdd}
vground VSS 0 0
xdut VSS VDD CLK D Q DHLx1_ASAP7_75t_R

* the latch opens at 100 ps on the first data level and closes at tclose, which a reference run parks past the end
vclock CLK 0 pwl(0 0 100p 0 105p {vdd} {tclose} {vdd} {tclose+50p} 0)
vdata D 0 pwl(0 {vdd*first} {tdata} {vdd*first} {tdata+50p} {vdd*second})
cload Q 0 0.72f
.end
