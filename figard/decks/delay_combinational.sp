* figard delay and slew of $cell, $related_pin to $pin
.include "$model"
.include "$netlist"
.param vdd=0.7 dvthn=0 dvthp=0 ramp=25p cload=1f ta=20p tb=200p
.temp $temperature
.options klu

vsupply VDD 0 {vdd}
vground VSS 0 0
xdut $ports $cell

* EDGE A RISES THE INPUT, EDGE B FALLS IT
vinput $related_pin 0 pwl(0 0 {ta} 0 {ta+ramp} {vdd} {tb} {vdd} {tb+ramp} 0)
$side
cload $pin 0 {cload}
.end
