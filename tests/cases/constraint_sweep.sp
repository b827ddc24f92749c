* setup and hold sweep of DFFHQNx1 after an initialising clock cycle
.include "$model"
.include "$netlist"
.param vdd=0.7 dvthn=0 dvthp=0 first=0 second=1 third=1 tfirst=600p tsecond=2n
.temp 25
.options klu

vsupply VDD 0 {vdd}
vground VSS 0 0
xdut VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R

* the pulse at 100 ps stores the first data level, the edge at 1000 ps is judged
vclock CLK 0 pwl(0 0 100p 0 105p {vdd} 400p {vdd} 405p 0 1000p 0 1050p {vdd})
vdata D 0 pwl(0 {vdd*first} {tfirst} {vdd*first} {tfirst+50p} {vdd*second} {tsecond} {vdd*second}
+ {tsecond+50p} {vdd*third})
cload QN 0 0.72f
.end
