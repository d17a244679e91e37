channel band: known band-pass from ideal elements
* Gain -gain from in - inref, one high-pass pole at fl and one low-pass pole at fh.
.param gain=100 fl=10 fh=10k twopi=6.283185307179586
vin in 0 dc 0 ac 0.5
vinref inref 0 dc 0 ac -0.5
eamp amp 0 in inref {-gain}
chigh amp high 1u
rhigh high 0 {1/(twopi*fl*1u)}
ebuffer buffer 0 high 0 1
rlow buffer out 1k
clow out 0 {1/(twopi*fh*1k)}

.control
set cases = ( band upper low high inside outside floor )
set gains = ( 100 100 50 200 109.6 114.8 100 )
set cutoffs = ( 10 50 10 10 10 10 1m )
set idx = 1
while $idx le 7
  alterparam gain = $gains[$idx]
  alterparam fl = $cutoffs[$idx]
  reset
  echo "channel case $cases[$idx]"
  benches/lib/channel_fl
  let next = $idx + 1
  set idx = "$&next"
end
.endc
.end
