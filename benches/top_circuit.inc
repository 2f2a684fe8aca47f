* Whole modulator: supply ramp, calibration in co-simulation, then -6 dBFS dc

.param ramp=2u t_clock=2.5u t_reset=3u t_start=3.4u wake=8 settle=4 window=32
.param t_done={t_start + (wake + 5 * (settle + window)) * 200n}

* supply and references ramp together, the references through their source resistance
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vrp vrp 0 pwl(0 0 {ramp} {vrefp})
rrp vrp vrefp 10
vrn vrn 0 pwl(0 0 {ramp} {vrefn})
rrn vrn vrefn 10
* 1 nF decoupling at each reference pin; with 100 fF alone the 10 ohm feed left a
* picosecond pole on which the solver stopped (timestep too small)
cdp vrefp 0 1n
cdn vrefn 0 1n

* 5 MHz clock, 1 ns edges, from an on-chip clock buffer of about 500 ohm output resistance:
* with 50 ohm into the pin's 50 fF the 2.5 ps pole stopped the solver 0.46 ns into a rising
* edge (timestep too small); 500 ohm puts it at 25 ps, well inside the 1 ns edge
vck ck 0 pulse(0 {vdd} {t_clock} 1n 1n 99n 200n)
rck ck clk 500
* The clock buffer's own output capacitance at the clock pin, as in the agreement deck: without it this deck
* stopped at fast_hot 2 ns after a falling clock edge, 22 cycles in (7.002 us, timestep too small, CI run of
* commit d8de5a4), where the tt and slow_cold runs went through
cck clk 0 200f

* -6 dBFS dc: +0.3 V differential about 0.6 V, ideal density 0.70
vip vip 0 pwl(0 0 {ramp} 0.75)
vin vin 0 pwl(0 0 {ramp} 0.45)
rip vip vinp 100
rin vin vinn 100
* the source's own capacitance at each input pin, as a driver's output or an anti-alias filter
* has it: behind 100 ohm alone the pin held only junction capacitance once the input switches
* opened, a picosecond pole on which the solver stopped (timestep too small at vinp)
cip vinp 0 10p
cin vinn 0 10p

xmod vinp vinn clk vrefp vrefn trim0 trim1 trim2 trim3 trim4 short q qb p2 vdd 0 modulator

* calibration logic in Icarus, clocked on the rise of p2
vrst rst 0 pwl(0 0 {t_reset} 0 {t_reset+1n} 1)
vstart start 0 pwl(0 0 {t_start} 0 {t_start+1n} 1)
aadc [p2 rst start q] [dclk drst dstart dbit] to_logic
.model to_logic adc_bridge in_low=0.54 in_high=0.54
acal [dclk drst dstart dbit] [ddone dshort dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] calibration
aout [ddone dshort dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] [done short trim4 trim3 trim2 trim1 trim0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
cdone done 0 5f

