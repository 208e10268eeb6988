* transfer.sp : slave write over the opposite old state, 5 fF on each slave node
xdff d clk q vdd vss DFF_X1
vvdd vdd 0 {vdd}
vvss vss 0 0
cslave xdff.s 0 5f
cslaven xdff.sn 0 5f
cload q 0 5f

* CLK rises at 5, 15 and 25 ns. D is 1 for the first edge, 0 for the
* second and 1 again for the third, so the slave is written 1 to 0, then
* 0 to 1.
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vd d 0 pwl(0 {vdd} 9n {vdd} 9.05n 0 19n 0 19.05n {vdd})

.control
tran 2p 30n

meas tran supply find v(vdd) at=1n
meas tran m_fall find v(xdff.m) at=15n
meas tran m_fall_high max v(xdff.m) from=15n to=18n
meas tran m_fall_low min v(xdff.m) from=15n to=18n
meas tran mn_fall find v(xdff.mn) at=15n
meas tran mn_fall_high max v(xdff.mn) from=15n to=18n
meas tran mn_fall_low min v(xdff.mn) from=15n to=18n
meas tran m_rise find v(xdff.m) at=25n
meas tran m_rise_high max v(xdff.m) from=25n to=28n
meas tran m_rise_low min v(xdff.m) from=25n to=28n
meas tran mn_rise find v(xdff.mn) at=25n
meas tran mn_rise_high max v(xdff.mn) from=25n to=28n
meas tran mn_rise_low min v(xdff.mn) from=25n to=28n
meas tran q_after_fall find v(q) at=19.9n
meas tran q_after_rise find v(q) at=29.9n

* greatest move of a master node from its level at the edge
let moves = vector(8)
let moves[0] = abs(m_fall_high - m_fall)
let moves[1] = abs(m_fall_low - m_fall)
let moves[2] = abs(mn_fall_high - mn_fall)
let moves[3] = abs(mn_fall_low - mn_fall)
let moves[4] = abs(m_rise_high - m_rise)
let moves[5] = abs(m_rise_low - m_rise)
let moves[6] = abs(mn_rise_high - mn_rise)
let moves[7] = abs(mn_rise_low - mn_rise)
let excursion = 100 * vecmax(moves) / supply
echo "excursion_pct = $&excursion"

let follows = (q_after_fall lt 0.1 * supply) * (q_after_rise gt 0.9 * supply)
echo "q_follows = $&follows"
.endc
.end
