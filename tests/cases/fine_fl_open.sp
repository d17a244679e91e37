fine cutoff: a network without the out net
vin in 0 dc 0 ac 0.5
vinref inref 0 dc 0 ac -0.5
eamp output 0 in inref -100
rload output 0 1k

.control
set fine_start = 100
set fine_stop = 1k
let gpk = 40
benches/lib/fine_fl
.endc
.end
