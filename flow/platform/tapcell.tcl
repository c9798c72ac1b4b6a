# tapcell staggers the taps of adjacent rows, so within one row they stand twice
# this distance apart: 36 um, the template's tap pitch. abwide_tap also ends
# every row, so no row end is further than half a pitch from a substrate tie.
tapcell -distance 18 -tapcell_master abwide_tap -endcap_master abwide_tap
