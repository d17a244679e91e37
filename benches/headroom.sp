headroom: saturation margin VDS - VDSAT of each amplifier device that must stay saturated, fL at 1 Hz
.include ip/channel.spice
.include benches/electrode.spice
.include benches/fixture.spice

.param vt=0 start=0 en0=1
ven ens 0 dc {en0*vdd}
vsig sig bath dc 0 ac 1
vbath bath 0 0
xein in sig electrode off=50m
xeref inref bath electrode off=0
xdut in inref out vref ibias en vtune_n vtune_p vdd 0 channel
cload out 0 10p

.control
set num_threads=1

* DEVICE NAMES
* The margins are read by the schematic's device names, which an extracted amplifier does
* not keep. Without them the run stops here rather than after a settle of several minutes.
set nmos = ( xnld xnlo xnrep xnsnk xnfeed xnfl xnout )
set pmos = ( xpinn xpinp xprep xptail xpsrc xpfeed xpfl xpout )
set found = 1
foreach dev $nmos
  let width = -1
  let width = @n.xdut.xota.{$dev}.nsg13_lv_nmos[w]
  if width lt 0
    set found = 0
  end
end
foreach dev $pmos
  let width = -1
  let width = @n.xdut.xota.{$dev}.nsg13_lv_pmos[w]
  if width lt 0
    set found = 0
  end
end
if $found eq 0
  echo "headroom: the amplifier's devices are not found by their schematic names, no figure"
  quit
end

* TUNE AND SETTLE
set target = 1
benches/lib/tune_spare
set settle_time = 1
set settle_step = 10m
benches/lib/settle

* MARGINS AT THE OPERATING POINT
op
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
