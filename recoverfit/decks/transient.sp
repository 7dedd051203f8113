* recoverfit $title
.lib $corner_lib $corner_section
.include $netlist
.temp $temp
.options $options

vvdd vdd 0 $vdd
vvss vss 0 0
$sources

$dut
$loads

.save $saves
.tran $tstep $tstop 0 $tmax

.control
set num_threads=1
.endc
.end
