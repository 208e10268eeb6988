* transfer.sp : slave write over the opposite old state, 5 fF on each slave node
xdff d clk q_dff vdd vss DFF_X1
xgq d clk q_gq vdd vss GQFF_X1
vvdd vdd 0 {vdd}
vvss vss 0 0

* slave nodes and outputs
cdff_s xdff.s 0 5f
cdff_sn xdff.sn 0 5f
cgq_sa xgq.sa 0 5f
cgq_sb xgq.sb 0 5f
cgq_sc xgq.sc 0 5f
cgq_sd xgq.sd 0 5f
cdff_q q_dff 0 5f
cgq_q q_gq 0 5f

* CLK rises at 5, 15 and 25 ns. D is 1 for the first edge, 0 for the
* second and 1 again for the third, so the slave is written 1 to 0, then
* 0 to 1.
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vd d 0 pwl(0 {vdd} 9n {vdd} 9.05n 0 19n 0 19.05n {vdd})

* Gear integration with a charge tolerance below the cells' node charges,
* as in the characterisation, so the step follows the edges
.options method=gear reltol=3e-4 chgtol=1e-17 trtol=1

.control
tran 1p 30n 0 50p
meas tran supply find v(vdd) at=1n

* greatest move of a master node from its level at each edge, kept
* for each flip-flop; the measures are cleared for each node, so one
* that fails leaves an error and not the last node's value. The first
* two nodes are DFF_X1's.
let dff_worst = 0
let gq_worst = 0
let k = 0
foreach node xdff.m xdff.mn xgq.ma xgq.mb xgq.mc xgq.md
  unlet fall_at fall_high fall_low rise_at rise_high rise_low
  meas tran fall_at find v($node) at=15n
  meas tran fall_high max v($node) from=15n to=18n
  meas tran fall_low min v($node) from=15n to=18n
  meas tran rise_at find v($node) at=25n
  meas tran rise_high max v($node) from=25n to=28n
  meas tran rise_low min v($node) from=25n to=28n
  let moves = vector(4)
  let moves[0] = abs(fall_high - fall_at)
  let moves[1] = abs(fall_low - fall_at)
  let moves[2] = abs(rise_high - rise_at)
  let moves[3] = abs(rise_low - rise_at)
  let worst = vecmax(moves)
  if k < 2
    if worst > dff_worst
      let dff_worst = worst
    end
  else
    if worst > gq_worst
      let gq_worst = worst
    end
  end
  let k = k + 1
end

meas tran dff_q_fall find v(q_dff) at=19.9n
meas tran dff_q_rise find v(q_dff) at=29.9n
meas tran gq_q_fall find v(q_gq) at=19.9n
meas tran gq_q_rise find v(q_gq) at=29.9n

* each flip-flop's figures, then each under the row's name
let dff_excursion = 100 * dff_worst / supply
let gq_excursion = 100 * gq_worst / supply
let dff_follows = (dff_q_fall lt 0.1 * supply) * (dff_q_rise gt 0.9 * supply)
let gq_follows = (gq_q_fall lt 0.1 * supply) * (gq_q_rise gt 0.9 * supply)
echo "dff_excursion_pct = $&dff_excursion"
echo "gqff_excursion_pct = $&gq_excursion"
echo "dff_q_follows = $&dff_follows"
echo "gqff_q_follows = $&gq_follows"
echo "excursion_pct = $&dff_excursion"
echo "excursion_pct = $&gq_excursion"
echo "q_follows = $&dff_follows"
echo "q_follows = $&gq_follows"
.endc
.end
