# Floorplan: core_rows elsite rows of core_sites sites, the platform's routing tracks, IO pins.
# The core origin is one row height (2.38 um = 7 met1 pitches) and 4 sites (1.84 um) in from the die,
# so li1/met2 tracks run over site centres and each rail lies midway between two met1 tracks.
set site_w   0.46
set row_h    2.38
set core_x0  1.84
set core_y0  2.38
set core_x1  [expr {$core_x0 + $core_sites * $site_w}]
set core_y1  [expr {$core_y0 + $core_rows * $row_h}]

initialize_floorplan -site elsite \
  -die_area  [list 0 0 [expr {$core_x1 + $core_x0}] [expr {$core_y1 + $core_y0}]] \
  -core_area [list $core_x0 $core_y0 $core_x1 $core_y1]

# li1 and met2 vertical at x 0.23 + k 0.46, met1 horizontal at y 0.17 + k 0.34 (sky130hd's own).
source $platform_dir/make_tracks.tcl

# Signal pins on met2 (top, bottom edges) and met3 (sides), on their tracks.
place_pins -hor_layers met3 -ver_layers met2
