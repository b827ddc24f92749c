* high pulse width sweep of ICGx2 on CLK after an initialising clock cycle
.include "$model"
.include "$netlist"
.param vdd=0.7 dvthn=0 dvthp=0 height=1 climb=12.5p turn=1200p
.temp 25
.options klu

vsupply VDD 0 {vdd}
vground VSS 0 0
xdut VSS VDD ENA SE CLK GCLK ICGx2_ASAP7_75t_R

* the enabled gate passes the pulse at 100 ps, the one from 1000 ps is judged; its clock falls from turn
vclock CLK 0 pwl(0 0 100p 0 105p {vdd} 400p {vdd} 405p 0 1000p 0 {1000p+climb} {vdd*height} {turn} {vdd*height}
+ {turn+climb} 0)
venable ENA 0 {vdd}
vtest SE 0 0
cload GCLK 0 0.72f
.end
