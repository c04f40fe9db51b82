# Routed sample block

set lefs $::env(ROUTE_LEFS)
set top $::env(ROUTE_TOP)
set out $::env(ROUTE_DIR)
set kit $::env(PDK_ROOT)/sky130A

# Keep the die origin at 0 and the core corners on the kit's track grid
# (x 0.46 um, y 0.34 um), so the li1 and met1 tracks fall on the cells' pins.
# The core is 27.6 um wide because tapcell staggers its taps 13 um apart on
# alternate rows, and a narrower core leaves the odd rows without a tap.
set core {4.60 4.76 32.20 23.80}
set die {0 0 36.80 28.56}

# read libraries and netlist
puts "== read"
read_lef $kit/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $::env(ROUTE_SITE_LEF)
foreach lef $lefs {
  read_lef $lef
}
read_verilog $::env(ROUTE_NETLIST)
link_design $top
set_thread_count $::env(ROUTE_THREADS)

# build rows and tracks
puts "== floorplan"
initialize_floorplan -site edpal7t -die_area $die -core_area $core
set tracks [open $kit/libs.tech/openlane/sky130_fd_sc_hd/tracks.info]
foreach line [split [read $tracks] "\n"] {
  if {[llength $line] != 4} continue
  lassign $line layer axis offset pitch
  set pitches($layer,$axis) [list $offset $pitch]
}
close $tracks
foreach layer {li1 met1 met2 met3 met4 met5} {
  lassign $pitches($layer,X) x_offset x_pitch
  lassign $pitches($layer,Y) y_offset y_pitch
  make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}

# place taps
puts "== tapcell"
tapcell -tapcell_master edpal_tapvpwrvgnd_1 -distance 13 -tap_prefix tap_

# build the power grid
puts "== pdngen"
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.60 -pitch 11.04 -offset 4.60
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# place pins and cells
# No fill cells exist yet, so the row gaps stay open. That breaks the n-well
# for DRC and LVS but does not change pin access.
puts "== place"
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement
check_placement
write_def $out/$top.placed.def

# route from met1 up
# li1 carries the cell pins only. set_routing_layers keeps it out of both
# routers (detailed_route no longer takes its own layer range), so every pin
# is reached by an mcon from met1.
puts "== global_route"
set_routing_layers -signal met1-met5
global_route

puts "== detailed_route"
detailed_route \
  -droute_end_iter $::env(ROUTE_ITERATIONS) \
  -output_drc $out/drc.rpt \
  -verbose 1

# write results
puts "== write"
write_db $out/$top.odb
write_def $out/$top.def
