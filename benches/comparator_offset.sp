Comparator input offset from a slow ramp through zero, one decision a strobe

vdd vdd 0 {vdd}

* strobe clock, p2 high 95 ns of every 200 ns, strobe at its fall
vclk clk 0 pulse(0 {vdd} 100n 1n 1n 94n 200n)
rclk clk p2 200

* -25 mV to +25 mV over 100 strobes, 0.5 mV a strobe
vdiff vd 0 pwl(0 -25m 200n -25m 20.2u 25m)
einp inpsrc 0 vol='0.6 + v(vd)/2'
einn innsrc 0 vol='0.6 - v(vd)/2'

* second integrator output: about 1 kohm at the strobe, resonator cap and wire
rinp inpsrc inp 1k
rinn innsrc inn 1k
cinp inp 0 28f
cinn inn 0 28f

xdut inp inn p2 q qb vdd 0 comparator

* DAC switch gating and one logic gate on each output
cq q 0 60f
cqb qb 0 60f
xlnq lq q 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlpq lq q vdd vdd sg13_lv_pmos w=1u l=0.13u
xlnqb lqb qb 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlpqb lqb qb vdd vdd sg13_lv_pmos w=1u l=0.13u

.control
set num_threads=1
* A 2 ns step ceiling: the same offsets as the default 0.2 ns in a third of the time, because
* the step is held small only around the strobes
tran 0.2n 20.4u 0 2n
let half = mean(v(vdd))/2

* The offset is taken half a step above the input of the last strobe that still
* decided low. The decision is read 60 ns after each strobe.
let offset_mv = 1e3
let lows = 0
let highs = 0
let k = 0
while k < 100
  let t_strobe = 295.5n + k * 200n
  let t_read = t_strobe + 60n
  meas tran q_now find v(q) at=$&t_read
  meas tran input_now find v(vd) at=$&t_strobe
  if q_now < half
    let lows = lows + 1
    let offset_mv = input_now * 1e3 + 0.25
  else
    let highs = highs + 1
  end
  let k = k + 1
end
if lows > 0 and highs > 0 and lows + highs = 100
  echo "offset_mv = $&offset_mv"
else
  echo "comparator_offset: the ramp did not cross the offset, no figure printed"
end
.endc
.end
