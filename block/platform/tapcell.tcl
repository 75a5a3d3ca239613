# ----------------------------------------------------------------------------
# tapcell.tcl   well taps of the unitmab platform
# ----------------------------------------------------------------------------

# tapcell starts edge rows at the distance and taps inner rows every twice
# the distance, so the distance is the rule file's flow value, not its pitch.
tapcell -distance @tap_distance@ -tapcell_master @tap_cell@
