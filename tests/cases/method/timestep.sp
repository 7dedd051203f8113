* recoverfit timestep study: clock-to-Q and Q slew of sg13g2_dfrbp_1 at tt, 1.2 V, 0.0186 ns, 1 fF
* run from a folder holding the kit's .spiceinit and build/netlist/sg13g2_dfrbp_1.sp as cell.sp, with
* PDK=ihp-sg13g2: ngspice -b timestep.sp; the reference is the same deck with ".tran 1p 8n" and
* ".options method=gear"
.lib cornerMOSlv.lib mos_tt
.include cell.sp
vdd vdd 0 1.2
vss vss 0 0
vclk clk 0 pwl(0 0 1n 0 1.031n 1.2 3n 1.2 3.031n 0 5n 0 5.031n 1.2 8n 1.2)
vd d 0 1.2
vr rb 0 pwl(0 0 0.5n 0 0.531n 1.2)
x1 q qn clk d rb vdd vss sg13g2_dfrbp_1
cq q 0 1f
.temp 25
.options method=gear reltol=1e-4 trtol=1
.tran 200p 8n
.control
set num_threads=1
run
meas tran clock_to_q trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran q_slew trig v(q) val=0.24 rise=1 targ v(q) val=0.96 rise=1
.endc
.end
