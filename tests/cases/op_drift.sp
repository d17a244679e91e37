op drift: nodes with known moves in 10 s from ideal sources
vrise rise 0 pwl(0 0.6 10 0.65)
vdip dip 0 pwl(0 0.6 5 0.52 10 0.58)
vstill still 0 0.3
rrise rise 0 1k
rdip dip 0 1k

* RC NODE, 30 MV IN TAU 1 S
vstep step 0 pwl(0 0 1m 0.03)
rstep step rc 1meg
crc rc 0 1u

.control
echo "drift case rc"
set driftnodes = ( rc )
benches/lib/op_drift

echo "drift case still"
set driftnodes = ( still )
benches/lib/op_drift

echo "drift case largest_last"
set driftnodes = ( still rc rise dip )
benches/lib/op_drift

echo "drift case largest_first"
set driftnodes = ( dip rise rc still )
benches/lib/op_drift

echo "drift case rise_last"
set driftnodes = ( rc rise )
benches/lib/op_drift

echo "drift case rise_first"
set driftnodes = ( rise rc )
benches/lib/op_drift

echo "drift case missing_last"
set driftnodes = ( rise nosuch )
benches/lib/op_drift

echo "drift case missing_first"
set driftnodes = ( nosuch rise )
benches/lib/op_drift

echo "drift case unset"
unset driftnodes
benches/lib/op_drift
.endc
.end
