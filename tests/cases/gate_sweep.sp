* setup and hold sweep of ICGx2 against its rising clock edge after an initialising clock cycle
.include "$model"
.include "$netlist"
.param vdd=0.7 dvthn=0 dvthp=0 first=0 second=1 tdata=2n
.temp 25
.options klu

vsupply VDD 0 {vdd}
vground VSS 0 0
xdut VSS VDD ENA SE CLK GCLK ICGx2_ASAP7_75t_R

* the rising edge at 100 ps closes the latch on the first enable level, the one at 1000 ps is judged
vclock CLK 0 pwl(0 0 100p 0 105p {vdd} 400p {vdd} 405p 0 1000p 0 1050p {vdd})
venable ENA 0 pwl(0 {vdd*first} {tdata} {vdd*first} {tdata+50p} {vdd*second})
vtest SE 0 0
cload GCLK 0 0.72f
.end
