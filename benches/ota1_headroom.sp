First OTA class AB headroom above vdsat at the centre and at the ends of the -2 dBFS swing, trim codes 0, 16 and 31
.include $ROOT/benches/ota1_ac_circuit.inc

* The devices' own operating points are read, so this bench runs on the schematic.
* At -2 dBFS y1 reaches about 0.23 V a side, so three more copies hold their outputs 0.46 V
* apart. Side p then sits at the top of the swing and side n at the bottom.

xbh1 vrefp vrefn vcmh1 ibh0 ibh16 vdd vss bias
xbh2 vrefp vrefn vcmh2 ibh31 ibhx vdd vss bias
xibhx ibhx ibhx vdd vdd sg13_lv_pmos w=4u l=1u

xh0 inph0 innh0 outph0 outnh0 vcmh1 ibh0 p1 p1b p2 p2b lo lo lo lo lo vdd vss ota1
xnh0 outph0 outnh0 side intload
xdh0 outph0 outnh0 inph0 innh0 xh0.vbcm xh0.cms vcmh1 dcloop sw=0.46

xh16 inph16 innh16 outph16 outnh16 vcmh1 ibh16 p1 p1b p2 p2b lo lo lo lo hi2 vdd vss ota1
xnh16 outph16 outnh16 side intload
xdh16 outph16 outnh16 inph16 innh16 xh16.vbcm xh16.cms vcmh1 dcloop sw=0.46

xh31 inph31 innh31 outph31 outnh31 vcmh2 ibh31 p1 p1b p2 p2b hi2 hi2 hi2 hi2 hi2 vdd vss ota1
xnh31 outph31 outnh31 side intload
xdh31 outph31 outnh31 inph31 innh31 xh31.vbcm xh31.cms vcmh2 dcloop sw=0.46

.nodeset v(xbh1.a)=0.57 v(xbh1.b1)=0.45 v(xbh1.c0)=0.17 v(xbh1.c1)=0.18 v(xbh1.c2)=0.18 v(xbh1.da)=0.34
.nodeset v(xbh1.g)=0.61 v(xbh1.nb)=0.43 v(xbh1.pd)=0.45 v(xbh1.r1)=0.22 v(xbh1.r2)=0.15 v(xbh1.r3)=0.07
.nodeset v(xbh1.rc)=0.50 v(xbh1.st)={vdd-0.02} v(xbh1.t1)=0.75 v(xbh1.tail)={vdd-0.3} v(xbh1.x)=0.29
.nodeset v(xbh2.a)=0.57 v(xbh2.b1)=0.45 v(xbh2.c0)=0.17 v(xbh2.c1)=0.18 v(xbh2.c2)=0.18 v(xbh2.da)=0.34
.nodeset v(xbh2.g)=0.61 v(xbh2.nb)=0.43 v(xbh2.pd)=0.45 v(xbh2.r1)=0.22 v(xbh2.r2)=0.15 v(xbh2.r3)=0.07
.nodeset v(xbh2.rc)=0.50 v(xbh2.st)={vdd-0.02} v(xbh2.t1)=0.75 v(xbh2.tail)={vdd-0.3} v(xbh2.x)=0.29
.nodeset v(xh0.cmg)=0.35 v(xh0.cms)=0.35 v(xh0.czn)=0.50 v(xh0.czp)=0.50 v(xh0.gn)={vdd-0.68} v(xh0.gp)={vdd-0.68}
.nodeset v(xh0.mn)=0.35 v(xh0.mp)=0.35 v(xh0.rbn)=0.60 v(xh0.rbp)=0.60 v(xh0.rr)=0.35 v(xh0.rtn)=0.37
.nodeset v(xh0.rtp)=0.37 v(xh0.sn)=0.37 v(xh0.sp)=0.37 v(xh0.tail)={vdd-0.36} v(xh0.vbc)=0.78 v(xh0.vbcm)=0.37
.nodeset v(xh0.xn)=0.50 v(xh0.xp)=0.50
.nodeset v(xh16.cmg)=0.35 v(xh16.cms)=0.35 v(xh16.czn)=0.50 v(xh16.czp)=0.50 v(xh16.gn)={vdd-0.68} v(xh16.gp)={vdd-0.68}
.nodeset v(xh16.mn)=0.35 v(xh16.mp)=0.35 v(xh16.rbn)=0.60 v(xh16.rbp)=0.60 v(xh16.rr)=0.35 v(xh16.rtn)=0.37
.nodeset v(xh16.rtp)=0.37 v(xh16.sn)=0.37 v(xh16.sp)=0.37 v(xh16.tail)={vdd-0.36} v(xh16.vbc)=0.78 v(xh16.vbcm)=0.37
.nodeset v(xh16.xn)=0.50 v(xh16.xp)=0.50
.nodeset v(xh31.cmg)=0.35 v(xh31.cms)=0.35 v(xh31.czn)=0.50 v(xh31.czp)=0.50 v(xh31.gn)={vdd-0.68} v(xh31.gp)={vdd-0.68}
.nodeset v(xh31.mn)=0.35 v(xh31.mp)=0.35 v(xh31.rbn)=0.60 v(xh31.rbp)=0.60 v(xh31.rr)=0.35 v(xh31.rtn)=0.37
.nodeset v(xh31.rtp)=0.37 v(xh31.sn)=0.37 v(xh31.sp)=0.37 v(xh31.tail)={vdd-0.36} v(xh31.vbc)=0.78 v(xh31.vbcm)=0.37
.nodeset v(xh31.xn)=0.50 v(xh31.xp)=0.50
.nodeset v(outph0)=0.83 v(outnh0)=0.37 v(inph0)=0.3 v(innh0)=0.3 v(outph16)=0.83 v(outnh16)=0.37 v(inph16)=0.3 v(innh16)=0.3
.nodeset v(outph31)=0.83 v(outnh31)=0.37 v(inph31)=0.3 v(innh31)=0.3

.control
set num_threads=1
op

* output common mode against the bias cell's vcm, code 16 at the centre
let cm_offset_mv = (0.5*(v(outp16) + v(outn16)) - v(vcma))*1e3
let cmfb_ua = @n.xc16.xmcp.nsg13_lv_nmos[ids]*1e6

* drain voltage above vdsat, worst over both sides and the three codes
foreach place c h
  foreach dev m5 m7 m9 m10 mc m6
    let worst_{$place}_{$dev} = 1e3
  end
end
foreach place c h
  foreach code 0 16 31
    foreach side p n
      foreach dev m5 m7 m9 m10 mc
        let margin = (@n.x{$place}{$code}.x{$dev}{$side}.nsg13_lv_nmos[vds] - @n.x{$place}{$code}.x{$dev}{$side}.nsg13_lv_nmos[vdss])*1e3
        let worst = worst_{$place}_{$dev}
        if margin < worst
          let worst_{$place}_{$dev} = margin
        end
      end
      let margin = (@n.x{$place}{$code}.xm6{$side}.nsg13_lv_pmos[vds] - @n.x{$place}{$code}.xm6{$side}.nsg13_lv_pmos[vdss])*1e3
      let worst = worst_{$place}_m6
      if margin < worst
        let worst_{$place}_m6 = margin
      end
    end
  end
end

* worst device at the centre, at the swing ends and in all
let ab_headroom_centre_mv = 1e3
let ab_headroom_swing_mv = 1e3
foreach dev m5 m7 m9 m10 mc m6
  let worst = worst_c_{$dev}
  if worst < ab_headroom_centre_mv
    let ab_headroom_centre_mv = worst
  end
  let worst = worst_h_{$dev}
  if worst < ab_headroom_swing_mv
    let ab_headroom_swing_mv = worst
  end
end
let ab_headroom_mv = ab_headroom_centre_mv
if ab_headroom_swing_mv < ab_headroom_mv
  let ab_headroom_mv = ab_headroom_swing_mv
end

if ab_headroom_mv >= 1e3
  echo "ota1_headroom: no device operating point was read, no figure printed"
else
  echo "cm_offset_mv = $&cm_offset_mv"
  echo "cmfb_ua = $&cmfb_ua"
  foreach dev m5 m7 m9 m10 mc m6
    let centre = worst_c_{$dev}
    let swing = worst_h_{$dev}
    echo "centre_x{$dev}_mv = $&centre"
    echo "swing_x{$dev}_mv = $&swing"
  end
  echo "ab_headroom_centre_mv = $&ab_headroom_centre_mv"
  echo "ab_headroom_swing_mv = $&ab_headroom_swing_mv"
  echo "ab_headroom_mv = $&ab_headroom_mv"
end
.endc
.end
