* ------------------------------------------------------------------------------
* seu_capacitor.spice : bare storage capacitor, for the strike engine tests
* ------------------------------------------------------------------------------
* Q follows D through a switch while CLK is low and floats on 10 fF while
* CLK is high, with nothing to restore it. HELD hangs on VDD through 10 ohm,
* so no strike can pull it past VDD/2.
.subckt CAP_HOLD D CLK Q VDD VSS
S1 Q D VSS CLK follow
.model follow sw vt=-0.6 vh=0.05 ron=100 roff=1e15
C1 Q VSS 10f
RH HELD VDD 10
CH HELD VSS 1f
.ends CAP_HOLD
