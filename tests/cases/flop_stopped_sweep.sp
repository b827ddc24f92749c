* setup of DFFHQNx1 with D falling, after the clock has stood high on D = 1 for the length of the hold run
.include "$model"
.include "$netlist"
.param vdd=0.5 dvthn=0.044 dvthp=0.044 tfall=50p tcapture=490p tdata=400p cramp=8.75p dramp=37.5p
.temp 25
.options klu

vsupply VDD 0 {vdd}
vground VSS 0 0
xdut VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R

* high on D = 1 since the operating point, the clock falls for one low phase and its rising edge captures D = 0
vclock CLK 0 pwl(0 {vdd} {tfall} {vdd} {tfall+cramp} 0 {tcapture} 0 {tcapture+cramp} {vdd})
vdata D 0 pwl(0 {vdd} {tdata} {vdd} {tdata+dramp} 0)
cload QN 0 0.72f

* HISTORY
* storage and floating stack nodes at the end of the hold run
.ic $history
.end
