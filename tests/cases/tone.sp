tone analysis: known signals from ideal sources
.param amp=0.4 third=0 slope=0
vtone a 0 sin(0.6 {amp} 1k)
vthird b a sin(0 {third*amp} 3k)
vramp out b pwl(0 0 5m {slope*5m})
rload out 0 1k

.control
set cases = ( pure third ramp none garbled )
set amps = ( 0.4 0.4 0.4 0 0.4 )
set thirds = ( 0 0.01 0 0 0 )
set slopes = ( 0 0 20 20 0 )
set signals = ( v(out) v(out) v(out) v(out) v(nosuchnode) )
set tone_freq = 1k
set tone_from = 2m
set tone_periods = 3
set idx = 1
while $idx le 5
  alterparam amp = $amps[$idx]
  alterparam third = $thirds[$idx]
  alterparam slope = $slopes[$idx]
  reset
  tran 1u 5m
  linearize v(out)
  set tone_signal = $signals[$idx]
  benches/lib/tone
  if tone_valid
    echo "$cases[$idx]_amp = $&tone_amp"
    echo "$cases[$idx]_thd_pct = $&tone_thd_pct"
    echo "$cases[$idx]_slope = $&tone_slope"
    echo "$cases[$idx]_offset = $&tone_offset"
  end
  let next = $idx + 1
  set idx = "$&next"
end
.endc
.end
