* Top bench circuit with trtol set back to 7: bits and y1
.include $ROOT/netlists/int1.sp
.include $ROOT/netlists/int2.sp
.include $ROOT/netlists/modulator.sp
.include $ROOT/benches/top_circuit.inc
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/offset_cal_cosim"]

* about 64 cycles after the clock starts, chgtol at its default in both
.tran 2n 15.4u
.save v(p2) v(q) v(xmod.y1p) v(xmod.y1n)

.control
set xtrtol=7
run
wrdata solver_xtrtol v(p2) v(q) v(xmod.y1p) v(xmod.y1n)
.endc
.end
