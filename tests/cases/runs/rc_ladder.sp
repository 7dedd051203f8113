* recoverfit rc ladder, a small deck for run accounting
vin in 0 pwl(0 0 1n 0 1.1n 1.2)
r1 in n1 1k
c1 n1 0 10f
r2 n1 n2 1k
c2 n2 0 10f
r3 n2 n3 1k
c3 n3 0 10f
r4 n3 out 1k
c4 out 0 10f
.save v(out)
.tran 0.1p 4n 0 0.1p
.control
set num_threads=1
.endc
.end
