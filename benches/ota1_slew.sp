First OTA slew rate into the first integrator's charge-transfer load, trim code 16
.include $ROOT/benches/ota1_ac_circuit.inc

.control
set num_threads=1
op
tran 0.2n 60n
let vout = v(outpst) - v(outnst)
let slope = deriv(vout)
meas tran slew_rise max slope from=5n to=55n
meas tran out_start find vout at=4n
meas tran out_end find vout at=60n
* differential output slew, V/us
let slew_v_us = slew_rise / 1e6
let moved_v = out_end - out_start
echo "slew_v_us = $&slew_v_us"
echo "moved_v = $&moved_v"
.endc
.end
