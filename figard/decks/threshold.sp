* figard constant-current threshold of $model, one fin
.include "$model_card"
.param dvthn=0 dvthp=0 vds=0.05
.temp $temperature
.options klu

$device
vdrain drain 0 {vds}
vgate gate 0 0
.end
