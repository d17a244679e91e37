channel band: a network without the out net
vin in 0 dc 0 ac 0.5
vinref inref 0 dc 0 ac -0.5
eamp output 0 in inref -100
rload output 0 1k

.control
benches/lib/channel_fl
.endc
.end
