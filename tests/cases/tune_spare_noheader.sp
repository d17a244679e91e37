tune_spare: a folder without run.sp, so without the corner header
vsupply vdd 0 1.2
rload vdd 0 1k

.control
set target = 10
benches/lib/tune_spare
.endc
.end
