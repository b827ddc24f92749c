* timed path of sta/path.v, capture D rising, written apart from figard's path bench
.include "$model"
.include "$flop"
.include "$nand"
.param vdd=0.7 dvthn=0 dvthp=0 period=1000p
.temp 25
.options klu

vsupply VDD 0 {vdd}
vground VSS 0 0
xlaunch VSS VDD clk data_in launch_qn DFFHQNx1_ASAP7_75t_R
xfirst VSS VDD launch_qn side_a middle NAND2xp33_ASAP7_75t_R
xsecond VSS VDD middle side_b capture_d NAND2xp33_ASAP7_75t_R
xcapture VSS VDD clk capture_d data_out DFFHQNx1_ASAP7_75t_R
c1 launch_qn 0 1f
c2 middle 0 1f
c3 capture_d 0 1f
c4 data_out 0 0.72f
vside_a side_a 0 {vdd}
vside_b side_b 0 {vdd}

* three 20 ps clock pulses store data_in = 1 in both flops from a free operating point, data_in falls,
* then the launch edge crosses 50 % at 1612.5 ps and the capture edge one period later
vdata data_in 0 pwl(0 {vdd} 1300p {vdd} 1305p 0)
vclock clk 0 pwl(0 0 20p 0 45p {vdd} 300p {vdd} 325p 0 600p 0 625p {vdd} 900p {vdd} 925p 0
+ 1000p 0 1025p {vdd} 1200p {vdd} 1225p 0
+ 1600p 0 1625p {vdd} {1612.5p+period/2-12.5p} {vdd} {1612.5p+period/2+12.5p} 0
+ {1612.5p+period-12.5p} 0 {1612.5p+period+12.5p} {vdd})

.tran 1p {1612.5p+period+400p} 0 2p
.meas tran arrival trig v(clk) val=0.35 rise=4 targ v(capture_d) val=0.35 rise=1 td=1600p
.meas tran clock_to_q trig v(clk) val=0.35 rise=5 targ v(data_out) val=0.35 fall=1 td={1612.5p+period-13.5p}
.meas tran final find v(data_out) at={1612.5p+period+399p}
.end
