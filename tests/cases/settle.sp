settle: a node whose DC point lies a known step from where the settling transient leaves it
* slow rests at 0.6 V - step during the first stage (start = 1) and at 0.6 V in DC after it,
* but its 1000 s time constant keeps it where the first stage left it through the settle's
* second transient, so the reload lands exactly step away on that node alone. out is fixed.
.param start=0 step=0.03
vout out 0 0.5
vsrc src 0 {0.6 - start*step}
rslow src slow 1e12
cslow slow 0 1n

.control
setcs sourcepath = ( $sourcepath PROJECT_ROOT )
set settle_time = 1m
set settle_step = 100u
benches/lib/settle
echo "settle_done = $settle_done"
.endc
.end
