* constant-current threshold of one nmos_rvt fin, written apart from figard
.include "$card"
.param dvthn=$dvthn
.temp 25
.options klu

N0 drain gate 0 0 nmos_rvt L=2e-08 nfin=1 delvtrand={-dvthn}
vdrain drain 0 0.05
vgate gate 0 0

.control
pre_osdi $osdi
dc vgate 0 0.7 0.0002
* drain current leaves vdrain at its positive node, so the branch current is negative
meas dc vt when i(vdrain)=-1e-7
print vt
.endc
.end
