# ------------------------------------------------------------------------------
# tapcell.tcl : TAP at both row ends and every 100 um
# ------------------------------------------------------------------------------

# Every cell ties its own wells, so the taps only end the rows and break up
# long ones. A denser pitch would leave no gap wide enough for a flip-flop:
# taps every 40 sites leave 38 free sites, against 42 for DFF_X1.
tapcell -tapcell_master TAP -endcap_master TAP -distance 100
