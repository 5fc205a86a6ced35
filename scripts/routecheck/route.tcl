# Place and route one block for `make routecheck`: ROUTE_ROW_CELLS lists our own row cells, empty for kit cells.
set row_cells $::env(ROUTE_ROW_CELLS)
set design $::env(ROUTE_DESIGN)
set out $::env(ROUTE_OUT)
set stock $::env(FLOW_HOME)/platforms/ihp-sg13g2

set_thread_count 1

# VIEWS
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
if {[llength $row_cells]} {
    read_lef lef/site.lef
    foreach cell $row_cells { read_lef lef/$cell.lef }
    read_liberty lib/oscvsl_tt_1p20V_25C.lib
    set site oscvsl_site
} else {
    read_lef $stock/lef/sg13g2_stdcell.lef
    read_liberty $stock/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    set site CoreSite
}
read_verilog $out/$design.v
link_design $design

# FLOORPLAN
initialize_floorplan -site $site -utilization $::env(ROUTE_UTILIZATION) -aspect_ratio $::env(ROUTE_ASPECT) \
    -core_space 6.72
if {[llength $row_cells]} {
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
    }
    make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
    make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
    tapcell -distance $::env(ROUTE_TAP_DISTANCE) -tapcell_master tap_1 -endcap_master tap_1
    set rail_width 0.30
    set fill_cells fill_1
} else {
    source $stock/make_tracks.tcl
    # the kit has no tap cells: its tapcell.tcl only cuts the rows
    source $stock/tapcell.tcl
    set rail_width 0.44
    set fill_cells {sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4 sg13g2_decap_8}
}

# POWER GRID
# Metal1 rails and TopMetal1 straps with their via stacks, as the stock platform builds them less its core
# ring and pad connections, which a block this small does not have.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch 20.0 -offset 4.0
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
pdngen

# PLACEMENT
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density [expr {$::env(ROUTE_UTILIZATION) / 100.0 + 0.1}] -skip_initial_place
detailed_placement
filler_placement $fill_cells
check_placement -verbose

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route
set start [clock milliseconds]
detailed_route -output_drc $out/$design.drc.rpt -verbose 1
puts "detailed_route_seconds [expr {([clock milliseconds] - $start) / 1000.0}]"
write_def $out/$design.def
write_db $out/$design.odb
