* figard pin capacitance of $cell, pin $pin
.include "$model"
.include "$netlist"
.param vdd=0.7 dvthn=0 dvthp=0 ramp=25p ta=50p tb=400p
.temp $temperature
.options klu

vsupply VDD 0 {vdd}
vground VSS 0 0
xdut $ports $cell

vpin $pin 0 pwl(0 0 {ta} 0 {ta+ramp} {vdd} {tb} {vdd} {tb+ramp} 0)
$side
$loads
.end
