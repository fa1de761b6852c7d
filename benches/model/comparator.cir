* Tramp model block: the comparator's decision and its delay from the clock edge
* Three decisions at 1 mV about mid-supply, one per rising CLK edge with the enable held high:
* positive, negative, positive. The first sets the latch whatever its power-up state, and the
* delays of the other two run from CLK crossing half the supply to Q doing so.

.param vcm={vdd/2} vin=1m

Vdd VDD 0 {vdd}
Vclk CLK 0 pulse(0 {vdd} 100n 1n 1n 124n 250n)
Ven EN 0 {vdd}
Vinp INP 0 pwl(0 {vcm + vin/2} 225n {vcm + vin/2} 226n {vcm - vin/2} 475n {vcm - vin/2} 476n {vcm + vin/2})
Vinn INN 0 pwl(0 {vcm - vin/2} 225n {vcm - vin/2} 226n {vcm + vin/2} 475n {vcm + vin/2} 476n {vcm - vin/2})
xcomp VDD 0 CLK EN INP INN Q tramp_comp
Cload Q 0 5f

.control
let half_supply = 0
tran 0.1n 700n
let half_supply = v(vdd)[0] / 2
meas tran q_first find v(q) at=300n
meas tran t_clock2 when v(clk)=$&half_supply rise=2
meas tran t_clock3 when v(clk)=$&half_supply rise=3
meas tran t_low when v(q)=$&half_supply fall=1 td=300n
meas tran t_high when v(q)=$&half_supply rise=1 td=550n
let first_high = q_first gt half_supply
let delay_low = (t_low - t_clock2) * 1e9
let delay_high = (t_high - t_clock3) * 1e9
echo "comp_first_high = $&first_high"
echo "comp_delay_low_ns = $&delay_low"
echo "comp_delay_high_ns = $&delay_high"
.endc
