First OTA class AB pull-down headroom above vdsat, trim codes 0, 16 and 31
.include $ROOT/benches/ota1_ac_circuit.inc

* The devices' own operating points are read, so this bench runs on the schematic.

.control
set num_threads=1
op

* pull-down headroom above vdsat, worst device
let ab_headroom_mv = 1e3
foreach code 0 16 31
  foreach dev xm5p xm5n xm7p xm7n xmcp xmcn
    let margin = (@n.xc{$code}.{$dev}.nsg13_lv_nmos[vds] - @n.xc{$code}.{$dev}.nsg13_lv_nmos[vdss])*1e3
    if margin < ab_headroom_mv
      let ab_headroom_mv = margin
    end
  end
end

if ab_headroom_mv >= 1e3
  echo "ota1_headroom: no device operating point was read, no figure printed"
else
  echo "ab_headroom_mv = $&ab_headroom_mv"
end
.endc
.end
