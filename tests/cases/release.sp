release edges: known enable, reset and kick waveforms from ideal sources
.param kick_rst=0.1 kick_rstb=0.05 lag=0.5u fall=1
vsupply vdd 0 1.2
ven en 0 pwl(0 0 100u 0 101u 1.2)
vrst rst 0 pwl(0 1.2 440u 1.2 441u {1.2 + kick_rst} 442u 1.2 445u 1.2 447u {1.2 - 1.2*fall} 1m {1.2 - 1.2*fall})
vrstb rstb 0 pwl(0 0 440u 0 441u {-kick_rstb} 442u 0 {445u + lag} 0 {447u + lag} 1.2 1m 1.2)
rload rst rstb 1meg

.control
set cases = ( lag lead none )
set kicks = ( 0.1 0.03 0.1 )
set kicksb = ( 0.05 0.08 0.05 )
set lags = ( 0.5u -0.5u 0.5u )
set falls = ( 1 1 0 )
set release_from = 100u
set idx = 1
while $idx le 3
  alterparam kick_rst = $kicks[$idx]
  alterparam kick_rstb = $kicksb[$idx]
  alterparam lag = $lags[$idx]
  alterparam fall = $falls[$idx]
  reset
  tran 0.1u 1m 0 0.5u
  echo "release case $cases[$idx]"
  benches/lib/release
  let next = $idx + 1
  set idx = "$&next"
end
.endc
.end
