headroom: saturation margin VDS - VDSAT of each amplifier device that must stay saturated, fL at 1 Hz
.include ip/channel.spice
.include benches/electrode.spice
.include benches/fixture.spice
.include benches/spare.spice

.param vt=0 boost=0 en0=1
ven ens 0 dc {en0*vdd}
vsig sig bath dc 0 ac 1
vbath bath 0 0
xein in sig electrode off=50m
xeref inref bath electrode off=0
xdut in inref out vref ibias en vtune_n vtune_p vdd 0 channel
cload out 0 10p


* WAKE TIMER BOOST
* Only while the bench settles (boost = 1): trips the timer at once. Open circuit otherwise.
iboost 0 xdut.ibwk dc {boost*1u}
.control
set num_threads=1

* TUNE AND SETTLE
set target = 1
benches/lib/tune_spare
set settle_time = 1
set settle_step = 10m
set settle_boost
benches/lib/settle
alter vspare acmag=0

* MARGINS AT THE OPERATING POINT
op
set nmos = ( xnld xnlo xnrep xnsnk xnfeed xnfl xnout )
set pmos = ( xpinn xpinp xprep xptail xpsrc xpfeed xpfl xpout )
let worst = 10
foreach dev $nmos
  let m = @n.xdut.xota.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.xota.{$dev}.nsg13_lv_nmos[vdss]
  echo "margin_$dev = $&m"
  if m lt worst
    let worst = m
  end
end
foreach dev $pmos
  let m = @n.xdut.xota.{$dev}.nsg13_lv_pmos[vds] - @n.xdut.xota.{$dev}.nsg13_lv_pmos[vdss]
  echo "margin_$dev = $&m"
  if m lt worst
    let worst = m
  end
end
let tail = @n.xdut.xota.xptail.nsg13_lv_pmos[vds] - @n.xdut.xota.xptail.nsg13_lv_pmos[vdss]
echo "tail_margin_v = $&tail"
echo "margin_min_v = $&worst"

* OPERATING POINT CHECK
set driftnodes = ( out xdut.xn xdut.xp xdut.gr )
benches/lib/op_drift
.endc
.end
