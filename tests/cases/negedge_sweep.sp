* setup sweep of DFFLQNx2 at its falling clock edge after an initialising clock cycle
.include "$model"
.include "$netlist"
.param vdd=0.7 dvthn=0 dvthp=0 first=1 second=0 tdata=2n
.temp 25
.options klu

vsupply VDD 0 {vdd}
vground VSS 0 0
xdut VSS VDD CLK D QN DFFLQNx2_ASAP7_75t_R

* the falling edge at 100 ps stores the first data level, the one at 1000 ps is judged
vclock CLK 0 pwl(0 {vdd} 100p {vdd} 105p 0 400p 0 405p {vdd} 1000p {vdd} 1050p 0)
vdata D 0 pwl(0 {vdd*first} {tdata} {vdd*first} {tdata+50p} {vdd*second})
cload QN 0 0.72f
.end
