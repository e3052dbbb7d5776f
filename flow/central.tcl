# Place and route the central block on elsite rows with OpenROAD.
#   openroad -no_init -exit flow/central.tcl      (from the project root; flow/block.sh sets the environment)
# Environment: PLATFORM_DIR (build/platform/elsite), OUT_DIR (build/block/central), NUM_CORES, SEED.
# Reads structures/central/central.v, the platform's technology LEF and views/lef/el*.lef.
# Writes OUT_DIR/6_final.odb, 6_final.def and the router's violation report 5_route_drc.rpt.

proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $default
}

set flow_dir     [file dirname [file normalize [info script]]]
set platform_dir [env_or PLATFORM_DIR build/platform/elsite]
set out_dir      [env_or OUT_DIR build/block/central]
set num_cores    [env_or NUM_CORES 2]
set seed         [env_or SEED 42]
set top          central
set netlist      structures/central/central.v

# The block: 4 rows of 32 sites (14.72 x 9.52 um core), room for a tap 14 um into each row.
set core_sites   32
set core_rows    4
set strap_pitch  7.36   ;# met4 VPWR/VGND pairs, um

file mkdir $out_dir
set_thread_count $num_cores

# Technology from the platform copy (it holds SITE elsite), cells from the committed LEF views.
read_lef $platform_dir/lef/sky130_fd_sc_hd.tlef
foreach cell_lef [lsort [glob views/lef/el*.lef]] {
  if {[file tail $cell_lef] ne "elsite.lef"} { read_lef $cell_lef }
}
read_verilog $netlist
link_design $top

source $flow_dir/floorplan.tcl
source $flow_dir/tapcell.tcl
source $flow_dir/pdn.tcl
source $flow_dir/place.tcl
source $flow_dir/route.tcl

write_db  $out_dir/6_final.odb
write_def $out_dir/6_final.def
puts "central: wrote $out_dir/6_final.odb and $out_dir/6_final.def"
