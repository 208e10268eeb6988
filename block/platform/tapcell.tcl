# ------------------------------------------------------------------------------
# tapcell.tcl : TAP at both row ends and every 40 sites
# ------------------------------------------------------------------------------

# tapcell staggers the taps of inner rows at twice the distance, so 20 sites
# here give a tap every 40 sites in every row. The outer rows get one every
# 20 sites.
tapcell -tapcell_master TAP -endcap_master TAP -distance 9.6
