# Stream a routed block to GDS with Magic, its cells taken from the committed layouts views/mag/*.mag.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/def2gds.tcl </dev/null
# Environment: TOP (the DEF's DESIGN), TECH_LEF (the platform copy's), DEF_IN, GDS_OUT, MAG_DIR (views/mag).
# Magic writes each cell from its .mag as signoff streams it alone, so the block holds the cells as now
# drawn; the routing (DEF wires, vias, power grid, pins) lands in the top cell.
proc need_env {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "def2gds: $name not set"
    quit -noprompt
  }
  return $::env($name)
}
set top      [need_env TOP]
set tech_lef [need_env TECH_LEF]
set def_in   [need_env DEF_IN]
set gds_out  [need_env GDS_OUT]
set mag_dir  [need_env MAG_DIR]

# The masters that the DEF places.
set handle [open $def_in]
set def_text [read $handle]
close $handle
if {![regexp {\nCOMPONENTS \d+ ;(.*?)\nEND COMPONENTS} $def_text -> components]} {
  puts stderr "def2gds: $def_in has no COMPONENTS"
  quit -noprompt
}
set masters [lsort -unique [lmap {entry master} [regexp -all -inline -line {^[ \t]*-[ \t]+\S+[ \t]+(\S+)} $components] {set master}]]

drc off
gds readonly true   ;# a cell read from GDS would stay as read (all come from .mag now)
gds rescale false

# The cells first, so that 'def read' places these and makes no abstract views of its own.
foreach cell $masters {
  if {![file exists $mag_dir/$cell.mag]} {
    puts stderr "def2gds: no layout $mag_dir/$cell.mag for $cell"
    quit -noprompt
  }
  load $mag_dir/$cell -dereference
  # DEF places a cell by its abutment box (LEF SIZE), which Magic takes from FIXED_BBOX; elgen
  # writes it into every .mag.
  if {[catch {property FIXED_BBOX} bbox] || $bbox eq ""} {
    puts stderr "def2gds: $mag_dir/$cell.mag has no FIXED_BBOX"
    quit -noprompt
  }
}

lef read $tech_lef
def read $def_in
load $top
select top cell
gds write $gds_out
puts "def2gds: wrote $gds_out with [llength $masters] cell layouts from $mag_dir"
quit -noprompt
