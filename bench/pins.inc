* ottgmc pin drive for the whole-IP benches: supply, enable, clock, mode and trim pins, reference, loads

vdd vdd 0 {vdd}

* enable at 200 ns and a 10 MHz clock, 1 ns edges through 50 ohm
* Both are PWL with a point every 0.25 ns along each edge. Those points are breakpoints, so the step stays
* short where every flop switches; a pulse source let the step grow across the edge and Newton diverged.
ven enr 0 pwl(0 0 200n 0 200.25n {0.25*vdd} 200.5n {0.5*vdd} 200.75n {0.75*vdd} 201n {vdd})
ren enr en 50
vclk clkr 0 pwl(0 0 0.25n {0.25*vdd} 0.5n {0.5*vdd} 0.75n {0.75*vdd} 1n {vdd} 50n {vdd}
+ 50.25n {0.75*vdd} 50.5n {0.5*vdd} 50.75n {0.25*vdd} 51n 0 100n 0) r=0
rclk clkr clk 50

* mode and trim pins through 1 kohm, 20 MHz mode and no override
vmode1 m1r 0 0
vmode0 m0r 0 0
vovr ovrr 0 0
vtrim4 t4r 0 0
vtrim3 t3r 0 0
vtrim2 t2r 0 0
vtrim1 t1r 0 0
vtrim0 t0r 0 0
rmode1 m1r mode1 1k
rmode0 m0r mode0 1k
rovr ovrr trim_ovr 1k
rtrim4 t4r trim_in4 1k
rtrim3 t3r trim_in3 1k
rtrim2 t2r trim_in2 1k
rtrim1 t1r trim_in1 1k
rtrim0 t0r trim_in0 1k

* 0.4 V reference around the IP's own vcm, 100 ohm a side
erefp refpr ofp vcm 0 1
vofp ofp 0 0.2
erefn refnr ofn vcm 0 1
vofn ofn 0 -0.2
rrefp refpr refp 100
rrefn refnr refn 100

* next stage
coutp outp 0 0.2p
coutn outn 0 0.2p

xdut inp inn outp outn vcm refp refn clk en mode1 mode0 trim_ovr trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ done code4 code3 code2 code1 code0 vdd 0 ottgmc
