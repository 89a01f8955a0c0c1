.control
set num_threads=1
save v(done) v(codev) v(xdut.xcore.ramp) v(xdut.xcore.hold) v(xdut.comp) v(clk) v(xdut.reset)
tran 50n 652u

* trip instants from the raw time points, codes on a uniform grid
wrdata convert_waves.txt v(xdut.xcore.ramp) v(xdut.xcore.hold) v(xdut.comp) v(clk) v(xdut.reset)
linearize v(done) v(codev)
wrdata codes.txt v(done) v(codev)
.endc
.end
