* Wake-up of the whole modulator with the calibration pins held
.include $ROOT/netlists/int1.sp
.include $ROOT/netlists/int2.sp
.include $ROOT/netlists/modulator.sp

* chgtol stays at its default: with 1e-13 the whole-modulator benches stopped with a
* timestep too small a few nanoseconds after clock edges

.param ramp=2u t_clock=2.5u cycle=200n cycles=160
.param t_stop={t_clock + cycles * cycle + 20n}

* supply and references ramp together, the references through their source resistance
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vrp vrp 0 pwl(0 0 {ramp} {vrefp})
rrp vrp vrefp 10
vrn vrn 0 pwl(0 0 {ramp} {vrefn})
rrn vrn vrefn 10

* 1 nF decoupling at each reference pin: with 100 fF alone the 10 ohm feed left a 1 ps
* pole that stopped the solver on vrefp (timestep too small)
cdp vrefp 0 1n
cdn vrefn 0 1n

* 5 MHz clock, 1 ns edges, from an on-chip clock buffer of about 500 ohm output resistance:
* with 50 ohm into the pin's 50 fF the 2.5 ps pole stopped the solver 0.46 ns into a rising
* edge (timestep too small); 500 ohm puts it at 25 ps, well inside the 1 ns edge
vck ck 0 pulse(0 {vdd} {t_clock} 1n 1n 99n 200n)
rck ck clk 500

* input at the common mode
vic vic 0 pwl(0 0 {ramp} 0.6)
rip vic vinp 100
rin vic vinn 100
* the source's own capacitance at each input pin, as a driver's output or an anti-alias filter
* has it: behind 100 ohm alone the pin held only junction capacitance once the input switches
* opened, a picosecond pole on which the solver stopped (timestep too small at vinp)
cip vinp 0 10p
cin vinn 0 10p

* calibration pins as the logic leaves them after start: short high, trim 5'b10000
vhigh high 0 pwl(0 0 {ramp} {vdd})
rshort high short 100
rtrim4 high trim4 100
rtrim3 0 trim3 100
rtrim2 0 trim2 100
rtrim1 0 trim1 100
rtrim0 0 trim0 100

xmod vinp vinn clk vrefp vrefn trim0 trim1 trim2 trim3 trim4 short q qb p2 vdd 0 modulator

* the trapezoidal rule in place of the configuration's gear takes about a sixth fewer time
* points: over 40 cycles of the tone circuit at tt it gave the same bits and y1 within 4 uV,
* and this deck ran through at the three corners with the same figures to 0.03 mV (design
* notes); the top and tone benches stopped with it, so they keep gear
.options method=trap
.tran 2n {t_stop}
.save v(xmod.xbias.x) v(xmod.vcm) v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)

.control
run

* whole-cycle averages at cycle 128 and in the last cycle, both counted from the first clock edge
let t_clock = 2.5u
let cycle = 200n
let t_wake = t_clock + 128 * cycle
let t_wake_end = t_wake + cycle
let t_last = t_clock + 159 * cycle
let t_last_end = t_last + cycle
let y1cm = (v(xmod.y1p) + v(xmod.y1n)) / 2
let y2cm = (v(xmod.y2p) + v(xmod.y2n)) / 2
let vx_wake = -1
let vx_end = -1
let y1_wake = -1
let y1_end = -1
let y2_wake = -1
let y2_end = -1
let vcm_end = -1
meas tran vx_wake avg v(xmod.xbias.x) from=$&t_wake to=$&t_wake_end
meas tran vx_end avg v(xmod.xbias.x) from=$&t_last to=$&t_last_end
meas tran y1_wake avg y1cm from=$&t_wake to=$&t_wake_end
meas tran y1_end avg y1cm from=$&t_last to=$&t_last_end
meas tran y2_wake avg y2cm from=$&t_wake to=$&t_wake_end
meas tran y2_end avg y2cm from=$&t_last to=$&t_last_end
meas tran vcm_end avg v(xmod.vcm) from=$&t_last to=$&t_last_end

* The reference current is the voltage across the reference resistor over its value,
* so its relative error is that of the voltage.
let ok = 1
foreach value vx_wake vx_end y1_wake y1_end y2_wake y2_end vcm_end
  if $value le 0
    let ok = 0
  end
end
if ok gt 0
  let wake_iref_pct = 100 * abs(vx_wake - vx_end) / vx_end
  let wake_y1_cm_mv = 1e3 * abs(y1_wake - y1_end)
  let wake_y2_cm_mv = 1e3 * abs(y2_wake - y2_end)
  let y1_cm_v = y1_end
  let y2_cm_v = y2_end
  let y1_cm_offset_mv = 1e3 * (y1_end - vcm_end)
  echo "wake_iref_pct = $&wake_iref_pct"
  echo "wake_y1_cm_mv = $&wake_y1_cm_mv"
  echo "wake_y2_cm_mv = $&wake_y2_cm_mv"
  echo "y1_cm_v = $&y1_cm_v"
  echo "y2_cm_v = $&y2_cm_v"
  echo "y1_cm_offset_mv = $&y1_cm_offset_mv"
else
  echo "wake bench: a measure failed, no figures printed"
end
.endc
.end
