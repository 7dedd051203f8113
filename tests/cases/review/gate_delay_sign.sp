* second review case 2: sg13g2_inv_1 falling delay at 2.5074 ns input slew and 0.001 pF
* run from a folder holding the kit's .spiceinit and the inverter's netlist as inv.sp, with
* PDK=ihp-sg13g2: ngspice -b gate_delay_sign.sp; change vdd and the measure levels for other supplies
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include inv.sp
.temp 25
.options method=gear reltol=1e-4 trtol=1
vvdd vdd 0 1.2
va a 0 pwl(0 0 1n 0 5.179n 1.2)
x1 y a vdd 0 sg13g2_inv_1
cl y 0 1f
.tran 10p 12n
.control
set num_threads=1
run
meas tran tin when v(a)=0.6 rise=1
meas tran tout when v(y)=0.6 fall=1
let delay = tout - tin
print delay
.endc
.end
