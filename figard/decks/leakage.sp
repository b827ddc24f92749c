* figard leakage of $cell, $state
.include "$model"
.include "$netlist"
.param vdd=0.7 dvthn=0 dvthp=0
.temp $temperature
* gmin at its default of 1 pS would add about 1 pA a node at the supply, as much as the cell leaks
.options klu gmin=$gmin

vsupply VDD 0 {vdd}
vground VSS 0 0
xdut $ports $cell

* INPUTS AT REST
$inputs
.end
