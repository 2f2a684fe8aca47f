* Whole modulator converting a -2 dBFS tone at 4.8828125 kHz, trim held at mid code, references left to the deck

.param ramp=2u t_clock=2.5u amplitude={0.6 * 10 ** (-2 / 20) / 2} tone=4882.8125 dc=0

* the supply is regulated on the chip, so it is fed without a series resistance
vsup vdd 0 pwl(0 0 {ramp} {vdd})

* 5 MHz clock, 1 ns edges, from an on-chip clock buffer of about 500 ohm output resistance:
* with 50 ohm into the pin's 50 fF the 2.5 ps pole stopped the solver 0.46 ns into a rising
* edge (timestep too small); 500 ohm puts it at 25 ps, well inside the 1 ns edge
vck ck 0 pulse(0 {vdd} {t_clock} 1n 1n 99n 200n)
rck ck clk 500

* common mode ramps with the supply, the tone starts with the clock, dc is differential
vcmin cmin 0 pwl(0 0 {ramp} 0.6)
vip vip cmin sin({dc/2} {amplitude} {tone} {t_clock})
vin vin cmin sin({-dc/2} {-amplitude} {tone} {t_clock})
rip vip vinp 100
rin vin vinn 100
* the source's own capacitance at each input pin, as a driver's output or an anti-alias filter
* has it: behind 100 ohm alone the pin held only junction capacitance once the input switches
* opened, a picosecond pole on which the solver stopped (timestep too small at vinp)
cip vinp 0 10p
cin vinn 0 10p

* trim at 5'b10000 and no short, from logic levels
vlo lo 0 0
vhi hi 0 {vdd}
xmod vinp vinn clk vrefp vrefn lo lo lo lo hi lo q qb p2 vdd 0 modulator

