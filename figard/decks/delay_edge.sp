* figard clock to output of $cell, $related_pin to $pin
.include "$model"
.include "$netlist"
.param vdd=0.7 dvthn=0 dvthp=0 slew=20p cload=1f fast=5p
+ ti=20p tih=60p td1=100p ta=300p tah=500p td2=600p tb=900p
.temp $temperature
.options klu

vsupply VDD 0 {vdd}
vground VSS 0 0
xdut $ports $cell

* INITIALISING EDGE, THEN MEASURED EDGES A AND B
vclock $related_pin 0 pwl(0 $idle {ti} $idle {ti+fast} $active {tih} $active {tih+fast} $idle
+ {ta} $idle {ta+slew/0.8} $active {tah} $active {tah+fast} $idle
+ {tb} $idle {tb+slew/0.8} $active)
vdata $data 0 pwl(0 $first {td1} $first {td1+fast} $second {td2} $second {td2+fast} $first)
$side
cload $pin 0 {cload}
.end
