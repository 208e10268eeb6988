* compare_dff.sp : DFF_X1 beside sg13g2_dfrbp_1 on one bench
xours d clk q_ours vdd_ours vss DFF_X1
xkit q_kit q_kit_n clk d vdd_kit vdd_kit vss sg13g2_dfrbp_1
vdd_ours vdd_ours 0 {vdd}
vdd_kit vdd_kit 0 {vdd}
vvss vss 0 0
cload_ours q_ours 0 20f
cload_kit q_kit 0 20f

* CLK rises every 10 ns from 2 ns. D changes 4 ns after each rising edge,
* so every edge from 12 ns on captures the opposite of Q. The kit cell's
* RESET_B is tied to its supply.
vclk clk 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
vd d 0 pulse(0 {vdd} 6n 50p 50p 9.95n 20n)

* Gear integration with a charge tolerance below the cells' node charges,
* as in the characterisation, so the step follows the edges
.options method=gear reltol=3e-4 chgtol=1e-17 trtol=1

.control
* leakage with CLK and D low; the values outlive the plot in variables
op
let leak_ours = -vdd_ours#branch * v(vdd_ours) * 1e12
let leak_kit = -vdd_kit#branch * v(vdd_kit) * 1e12
let middle = v(vdd_ours) / 2
set leakage = "$&leak_ours"
set kit_leakage = "$&leak_kit"
set half = "$&middle"

tran 1p 54n 0 50p

meas tran supply find v(vdd_ours) at=1n
meas tran ours_rise trig v(clk) val=$half td=11n rise=1 targ v(q_ours) val=$half td=11n rise=1
meas tran ours_fall trig v(clk) val=$half td=21n rise=1 targ v(q_ours) val=$half td=21n fall=1
meas tran kit_rise trig v(clk) val=$half td=11n rise=1 targ v(q_kit) val=$half td=11n rise=1
meas tran kit_fall trig v(clk) val=$half td=21n rise=1 targ v(q_kit) val=$half td=21n fall=1

* energy of four whole clock cycles, two captures of each value
meas tran charge_ours integ i(vdd_ours) from=11n to=51n
meas tran charge_kit integ i(vdd_kit) from=11n to=51n

let ours_worst = ours_rise
if ours_fall gt ours_rise
  let ours_worst = ours_fall
end
let kit_worst = kit_rise
if kit_fall gt kit_rise
  let kit_worst = kit_fall
end
let ours_ps = ours_worst * 1e12
let kit_ps = kit_worst * 1e12
let ratio = ours_worst / kit_worst
let energy_ours_fj = -charge_ours * supply * 1e15 / 4
let energy_kit_fj = -charge_kit * supply * 1e15 / 4
let energy_ratio = energy_ours_fj / energy_kit_fj

echo "clk_to_q_ps = $&ours_ps"
echo "kit_clk_to_q_ps = $&kit_ps"
echo "clk_to_q_ratio = $&ratio"
echo "energy_fJ = $&energy_ours_fj"
echo "kit_energy_fJ = $&energy_kit_fj"
echo "energy_ratio = $&energy_ratio"
echo "leakage_pW = $leakage"
echo "kit_leakage_pW = $kit_leakage"
.endc
.end
