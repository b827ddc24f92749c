* figard $bench of $cell, $related_pin to $pin
.include "$model"
.include "$netlist"
.param vdd=0.7 dvthn=0 dvthp=0 cload=1f
$defaults
.temp $temperature
.options klu

vsupply VDD 0 {vdd}
vground VSS 0 0
xdut $ports $cell

* CLOCK AND DATA
vclock $clock 0 $clock_wave
vdata $data 0 $data_wave
$side
cload $pin 0 {cload}

* STORED STATE
$initial$nodeset
.end
