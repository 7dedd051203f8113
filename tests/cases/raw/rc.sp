rc step response
* regenerate with ngspice -b -r rc.bin rc.sp
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.tran 0.1n 5n 0 0.1n
.control
set num_threads=1
run
.endc
.end
