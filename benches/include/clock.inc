* CLOCK, 2.56 MHz with 2 ns edges (10 to 90%) through 50 ohm, first crossing at 1 ns
* The edges are smooth and the pin has no capacitor, because a trapezoid's corners on a 1 ps
* pin time constant cut the time step to picoseconds twice an edge. A time mark 0.3 ns after
* each crossing, past the logic's 0.9 V threshold at every corner, makes the simulator land
* on every edge.
bclk clk_source 0 v={vdd}/2*(1+tanh(68*sin(2*pi*(time-1n)/390.625n)))
rclk clk_source clk 50
vmark mark 0 pwl(0 0 195.3125n 1 390.625n 0) r=0 td=1.3n
rmark mark 0 1k
