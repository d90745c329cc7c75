# ----------------------------------------------------------------------------
# flow.tcl : OpenROAD place and route of the block
# ----------------------------------------------------------------------------
set design      atvorn_block
set out         build/block
set tech_lef    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set fill_cell   FILL
set utilisation 0.50

# die margins in sites and rows
set margin_x    20
set margin_y    1

source $out/template.tcl
set_thread_count $::env(THREADS)

# ---- technology, site and cells ----
read_lef $tech_lef
read_lef build/lef/atvorn_site.lef
foreach lef [lsort [glob build/lef/*.lef]] {
    if {[file tail $lef] ne "atvorn_site.lef"} {
        read_lef $lef
    }
}
read_verilog $out/gates.v
link_design $design

set db         [ord::get_db]
set block      [ord::get_db_block]
set dbu        [$block getDbUnitsPerMicron]
set tap_master [$db findMaster $tap_cell]
set site       [$tap_master getSite]
if {[$site getName] ne $site_name} {
    error "$tap_cell stands on site [$site getName], not $site_name"
}
set site_width [$site getWidth]
set row_height [$site getHeight]

proc um {value} {
    return [expr {double($value) / $::dbu}]
}

# ---- floorplan ----
# The core is a whole number of sites wide and rows high, and its origin
# lies a whole number of sites and rows from the die origin, so the site
# grid and the Metal1 and Metal2 tracks of every cell meet those of the die.
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
}
set rows  [expr {int(ceil(sqrt($cell_area / $utilisation) / $row_height))}]
set sites [expr {int(ceil($cell_area / $utilisation / ($rows * $row_height) / $site_width))}]
set core_x      [expr {$margin_x * $site_width}]
set core_y      [expr {$margin_y * $row_height}]
set core_width  [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]

initialize_floorplan -site $site_name \
    -die_area  [list 0 0 [um [expr {$core_width + 2 * $core_x}]] \
                    [um [expr {$core_height + 2 * $core_y}]]] \
    -core_area [list [um $core_x] [um $core_y] \
                    [um [expr {$core_x + $core_width}]] \
                    [um [expr {$core_y + $core_height}]]]

# ---- routing tracks ----
# The kit's Metal2 tracks start at 0 and would put every pin of the
# library off track, so Metal2 is laid on the pin grid of the template.
make_tracks $rail_layer -x_offset 0 -x_pitch $pin_pitch \
    -y_offset 0 -y_pitch $track_pitch
make_tracks $pin_layer -x_offset $pin_offset -x_pitch $pin_pitch \
    -y_offset 0 -y_pitch $track_pitch
foreach layer {Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {
    make_tracks $layer
}

# ---- taps ----
# tapcell staggers its rows and leaves twice its distance between taps of
# one row, so TAP is placed here instead: at both ends of every row and
# evenly between them, with the step rounded down to whole sites.
set tap_width  [$tap_master getWidth]
set limit      [expr {round($tap_spacing * $dbu)}]
set step_max   [expr {(($limit + $tap_width) / $site_width) * $site_width}]
set taps 0
foreach row [$block getRows] {
    set box   [$row getBBox]
    set x0    [$box xMin]
    set span  [expr {[$box xMax] - $tap_width - $x0}]
    set steps [expr {int(ceil(double($span) / $step_max))}]
    if {$steps < 1} {
        error "[$row getName] is too short for a $tap_cell at each end"
    }
    for {set index 0} {$index <= $steps} {incr index} {
        set offset [expr {($index * $span / $steps / $site_width) * $site_width}]
        set inst [odb::dbInst_create $block $tap_master "TAP_$taps"]
        $inst setOrient [$row getOrient]
        $inst setLocation [expr {$x0 + $offset}] [$box yMin]
        $inst setPlacementStatus FIRM
        incr taps
    }
}
puts "placed $taps $tap_cell cells, at most [um [expr {$step_max - $tap_width}]] um apart"

# ---- supply nets ----
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# ---- power grid ----
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal5}
add_pdn_stripe -grid core -layer $rail_layer -width $rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.60 -spacing 1.60 \
    -pitch 28.80 -offset 7.20
add_pdn_stripe -grid core -layer Metal5 -width 1.60 -spacing 1.60 \
    -pitch 30.24 -offset 7.56
add_pdn_connect -grid core -layers [list $rail_layer Metal4]
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# ---- placement ----
set_routing_layers -signal Metal2-Metal5
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -skip_io -density [expr {$utilisation + 0.10}]
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density [expr {$utilisation + 0.10}]
detailed_placement
check_placement -verbose
report_design_area

# ---- fill ----
filler_placement $fill_cell
check_placement -verbose

# ---- routing ----
global_route
detailed_route -output_drc $out/route_drc.rpt -verbose 1

# The router writes one entry for each violation that it leaves.
if {[file size $out/route_drc.rpt] > 0} {
    error "detailed_route left violations, listed in $out/route_drc.rpt"
}

# ---- database and DEF ----
write_db $out/$design.odb
write_def $out/$design.def
