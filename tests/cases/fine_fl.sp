fine cutoff: known band-pass from ideal elements
* Gain -gain from in - inref, one high-pass pole at fl and one low-pass pole at fh.
.param gain=100 fl=300 fh=10k twopi=6.283185307179586
vin in 0 dc 0 ac 0.5
vinref inref 0 dc 0 ac -0.5
eamp amp 0 in inref {-gain}
chigh amp high 1u
rhigh high 0 {1/(twopi*fl*1u)}
ebuffer buffer 0 high 0 1
rlow buffer out 1k
clow out 0 {1/(twopi*fh*1k)}

.control
set fine_start = 100
set fine_stop = 1k
set cases = ( band near low high )
set cutoffs = ( 300 120 50 2k )
set idx = 1
while $idx le 4
  alterparam fl = $cutoffs[$idx]
  reset
  echo "fine case $cases[$idx]"
  benches/lib/channel_fl
  benches/lib/fine_fl
  let next = $idx + 1
  set idx = "$&next"
end

* NO WINDOW
unset fine_start
alterparam fl = 300
reset
echo "fine case nowindow"
benches/lib/channel_fl
benches/lib/fine_fl
.endc
.end
