* figard leakage of $cell, $state
.include "$model"
.include "$netlist"
.param vdd=0.7 dvthn=0 dvthp=0
.temp $temperature
.options klu

vsupply VDD 0 {vdd}
vground VSS 0 0
xdut $ports $cell

* INPUTS AT REST
$inputs
.end
