rc low pass
* regenerate with ngspice -b -r ac.bin ac.sp
v1 in 0 dc 0 ac 1 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.ac dec 5 1e6 1e10
.tran 0.5n 5n
.control
set num_threads=1
run
.endc
.end
