* setup of DHLx1 against its closing edge, the latch open on the old value since the operating point
.include "$model"
.include "$netlist"
.param vdd=0.5 dvthn=0.044 dvthp=0.044 tdata=500p tclose=1n dramp=200p cramp=400p
.temp 25
.options klu

vsupply VDD 0 {vdd}
vground VSS 0 0
xdut VSS VDD CLK D Q DHLx1_ASAP7_75t_R

* open and holding D = 1 at time zero, so the floating stack nodes start settled; a reference parks the closing edge
vclock CLK 0 pwl(0 {vdd} {tclose} {vdd} {tclose+cramp} 0)
vdata D 0 pwl(0 {vdd} {tdata} {vdd} {tdata+dramp} 0)
cload Q 0 0.72f
.end
