# Well taps: one at each end of every row (as endcap) and the kit's 14 um checkerboard between.
# The tap is 1 site wide, so tapcell leaves no gap that the 1-site filler cannot fill.
tapcell -distance 14 -tapcell_master elTAPVPWRVGND_1 -endcap_master elTAPVPWRVGND_1 \
  -tap_prefix TAP_ -endcap_prefix ENDTAP_
