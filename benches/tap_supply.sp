* tap_supply.sp : static supply current of the well-tie cell
xtap vdd vss TAP
vvdd vdd 0 {vdd}
vvss vss 0 0

.control
op
let current_pa = abs(vvdd#branch) * 1e12
echo "current_pA = $&current_pa"
.endc
.end
