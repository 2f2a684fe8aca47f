* Whole modulator: supply ramp, calibration in co-simulation, then -6 dBFS dc
.include $ROOT/netlists/int1.sp
.include $ROOT/netlists/int2.sp
.include $ROOT/netlists/modulator.sp

.include $ROOT/benches/top_circuit.inc
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/offset_cal_cosim"]

* chgtol=5e-14 cuts the Newton iterations by about a quarter; make solver-check compares
* it with the default on the bits and y1 at each corner (1e-13 stopped this deck with a
* timestep too small a few nanoseconds after a clock edge)
.options chgtol=5e-14
* Sparse 1.3 in place of the configuration's KLU: this deck ran through at every corner on
* Sparse with gear, and stopped with a timestep too small on KLU (tt, 42.1 us) and on KLU
* with the trapezoidal rule (tt 6.7 us, fast_hot 9.4 us); see the design notes
.options sparse
.tran 2n {t_done + 53u}
.save v(p2) v(q) v(done) v(short) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd) i(vsup) i(vrp) i(vrn)
+ v(vrefp) v(vrefn)

.control
* ngspice forces trtol to 1 once a deck holds XSPICE devices, which doubled the
* time points of this bench. We set it back to the default of 7, checked on the
* bits and y1 against the forced value (make xtrtol-check).
set xtrtol=7
run

* power from the supply and both references while converting
meas tran t_done when v(done)=0.6 rise=1
let t_from = t_done + 1u
let t_to = t_done + 51u
let p_supply = -v(vdd) * i(vsup)
let p_refp = -v(vrefp) * i(vrp)
let p_refn = -v(vrefn) * i(vrn)
meas tran supply_uw avg p_supply from=$&t_from to=$&t_to
meas tran refp_uw avg p_refp from=$&t_from to=$&t_to
meas tran refn_uw avg p_refn from=$&t_from to=$&t_to
let power_uw = (supply_uw + refp_uw + refn_uw) * 1e6
let supply_uw = supply_uw * 1e6
let refs_uw = (refp_uw + refn_uw) * 1e6
echo "supply_uw = $&supply_uw"
echo "refs_uw = $&refs_uw"
echo "power_uw = $&power_uw"

* the trace on the print step, which is all that the bit sampling needs
linearize v(p2) v(q) v(done) v(short) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
wrdata top_trace v(p2) v(q) v(done) v(short) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
