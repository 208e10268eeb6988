* supply_current.sp : static supply current of the cells without devices
xtap vdd_tap vss TAP
xfill vdd_fill vss FILL
vtap vdd_tap 0 {vdd}
vfill vdd_fill 0 {vdd}
vvss vss 0 0

.control
op
let tap_pa = abs(vtap#branch) * 1e12
let fill_pa = abs(vfill#branch) * 1e12
echo "tap_pA = $&tap_pa"
echo "fill_pA = $&fill_pa"
.endc
.end
