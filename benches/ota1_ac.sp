First OTA open-loop ac with the first integrator's charge-transfer load, trim codes 0, 16 and 31
.include $ROOT/benches/ota1_ac_circuit.inc

.control
set num_threads=1
op

* operating point
let supply_ua = i(vsupply)*1e6/4
let out_cm_mv = 500*(v(outp16) + v(outn16))
let swing_outp_v = v(outpsw)
let swing_outn_v = v(outnsw)
let trim_vos_c0_mv = -(v(inp0) - v(inn0))*1e3
let trim_vos_c16_mv = -(v(inp16) - v(inn16))*1e3
let trim_vos_c31_mv = -(v(inp31) - v(inn31))*1e3
let trim_polarity_ok = 0
if trim_vos_c31_mv > 0
  if trim_vos_c0_mv < 0
    let trim_polarity_ok = 1
  end
end

* gain and unity-gain frequency
ac dec 20 10 1e9
wrdata ota1_ac_c16 v(outp16)-v(outn16)
let a0 = db(v(outp0)-v(outn0))
let a16 = db(v(outp16)-v(outn16))
let a31 = db(v(outp31)-v(outn31))
let asw = db(v(outpsw)-v(outnsw))
let dc_gain_db_c0 = -1
let dc_gain_db_c16 = -1
let dc_gain_db_c31 = -1
let dc_gain_db_swing = -1
let ugbw_hz_c0 = -1
let ugbw_hz_c16 = -1
let ugbw_hz_c31 = -1
meas ac dc_gain_db_c0 find a0 at=10
meas ac dc_gain_db_c16 find a16 at=10
meas ac dc_gain_db_c31 find a31 at=10
meas ac dc_gain_db_swing find asw at=10
meas ac ugbw_hz_c0 when a0=0 fall=1
meas ac ugbw_hz_c16 when a16=0 fall=1
meas ac ugbw_hz_c31 when a31=0 fall=1
let ugbw_mhz_c0 = ugbw_hz_c0/1e6
let ugbw_mhz_c16 = ugbw_hz_c16/1e6
let ugbw_mhz_c31 = ugbw_hz_c31/1e6

* worst code
let dc_gain_db = dc_gain_db_c0
if dc_gain_db_c16 < dc_gain_db
  let dc_gain_db = dc_gain_db_c16
end
if dc_gain_db_c31 < dc_gain_db
  let dc_gain_db = dc_gain_db_c31
end
let ugbw_mhz = ugbw_mhz_c0
if ugbw_mhz_c16 < ugbw_mhz
  let ugbw_mhz = ugbw_mhz_c16
end
if ugbw_mhz_c31 < ugbw_mhz
  let ugbw_mhz = ugbw_mhz_c31
end

echo "supply_ua = $&op1.supply_ua"
echo "out_cm_mv = $&op1.out_cm_mv"
echo "swing_outp_v = $&op1.swing_outp_v"
echo "swing_outn_v = $&op1.swing_outn_v"
echo "trim_vos_c0_mv = $&op1.trim_vos_c0_mv"
echo "trim_vos_c16_mv = $&op1.trim_vos_c16_mv"
echo "trim_vos_c31_mv = $&op1.trim_vos_c31_mv"
echo "trim_polarity_ok = $&op1.trim_polarity_ok"
let ok = 1
if ugbw_mhz <= 0
  let ok = 0
end
if dc_gain_db <= 0
  let ok = 0
end
if dc_gain_db_swing <= 0
  let ok = 0
end
if ok > 0
  echo "dc_gain_db_c0 = $&dc_gain_db_c0"
  echo "dc_gain_db_c16 = $&dc_gain_db_c16"
  echo "dc_gain_db_c31 = $&dc_gain_db_c31"
  echo "dc_gain_db_swing = $&dc_gain_db_swing"
  echo "ugbw_mhz_c0 = $&ugbw_mhz_c0"
  echo "ugbw_mhz_c16 = $&ugbw_mhz_c16"
  echo "ugbw_mhz_c31 = $&ugbw_mhz_c31"
  echo "dc_gain_db = $&dc_gain_db"
  echo "ugbw_mhz = $&ugbw_mhz"
else
  echo "ota1_ac: a gain or crossover measure failed, no ac figures printed"
end
.endc
.end
