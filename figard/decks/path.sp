* figard timed path of $design, capture $capture_pin $edge
.include "$model"
$includes
.param vdd=0.7 dvthn=0 dvthp=0
$defaults
.temp $temperature
.options klu

vsupply VDD 0 {vdd}
vground VSS 0 0

* CELLS OF THE PATH
$instances

* NET AND OUTPUT LOADS
$loads

* CLOCK, DATA AND TIED INPUTS
vclock $clock 0 $clock_wave
vdata $data 0 $data_wave
$tied

* STORED STATE
$initial
.end
