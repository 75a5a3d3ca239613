# ----------------------------------------------------------------------------
# flow.tcl   places and routes counter18 on the unitmab platform
# ----------------------------------------------------------------------------

# The netlist is placed and routed as written: no synthesis, resizing,
# buffering or clock tree, so every instance in the layout is one of
# block/counter18.v.

set out          $::env(BLOCK_OUT)
set build        $::env(BLOCK_BUILD)
set platform_dir $out/platform
source $platform_dir/platform.tcl

# ---- block settings ---------------------------------------------------------

set design       counter18
set utilization  40
set margin_rows  1
set margin_sites 10
set seed         7
set threads      [exec nproc]

set_thread_count $threads

# ---- design -----------------------------------------------------------------

read_lef $platform(tech_lef)
read_lef $build/lef/$platform(site).lef
foreach lef [lsort [glob $build/lef/mab_*.lef]] {
    read_lef $lef
}
read_liberty $build/liberty/mabrik__tt_025C_1v80.lib
read_verilog block/$design.v
link_design $design

# ---- floorplan --------------------------------------------------------------

# The margin is whole rows and sites, so that the core keeps to the site grid.
set margin_y [expr {$margin_rows * $platform(row_height)}]
set margin_x [expr {$margin_sites * $platform(site_width)}]
initialize_floorplan -site $platform(site) -utilization $utilization -aspect_ratio 1 \
    -core_space [list $margin_y $margin_y $margin_x $margin_x]
source $platform_dir/tracks.tcl
source $platform_dir/tapcell.tcl
source $platform_dir/pdn.tcl
pdngen

# Pins are placed without -random_seed, because with it the pin placer
# skips placement and global placement then stops on an unplaced port.
place_pins -hor_layers $platform(pin_horizontal) -ver_layers $platform(pin_vertical)

# ---- placement --------------------------------------------------------------

global_placement -skip_io -density 0.6
detailed_placement
filler_placement $platform(fill_cells)
global_connect
check_placement -verbose

# ---- routing ----------------------------------------------------------------

set_routing_layers -signal $platform(signal_layers)
global_route -verbose
detailed_route -or_seed $seed -output_drc $out/route_drc.rpt -verbose 0
set violations [detailed_route_num_drvs]
puts "counter18: $violations violations after detailed routing"

# Sign-off leaves antennas out of its routed check, so the flow checks them
# against the technology LEF's ratios.
set antennas [check_antennas -report_file $out/antenna.rpt]
puts "counter18: $antennas nets with antenna violations"

# ---- results ----------------------------------------------------------------

write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v
if {$violations != 0 || $antennas != 0} {
    puts stderr "counter18: $violations routing and $antennas antenna violations"
    exit 1
}
