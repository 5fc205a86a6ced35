proc input_file {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    if {![file isfile $::env($name)]} {
        error "$name: no file $::env($name)"
    }
    return $::env($name)
}

proc figure {name value} {
    puts "$name = $value"
}

proc captured {command} {
    sta::redirect_string_begin
    if {[catch {uplevel 1 $command} message]} {
        sta::redirect_string_end
        error $message
    }
    return [sta::redirect_string_end]
}

# Count from a check_setup warning; the check prints nothing when it finds nothing.
proc setup_count {check} {
    set text [captured [list check_setup $check]]
    puts -nonewline $text
    if {[string trim $text] eq ""} {
        return 0
    }
    if {![regexp {There (?:is|are) (\d+) } $text -> count]} {
        error "check_setup $check: unread output: $text"
    }
    return $count
}

# INPUTS
set netlist [input_file REPORT_NETLIST]
set spef [input_file REPORT_SPEF]
set liberty [input_file REPORT_LIBERTY]
set odb [input_file REPORT_ODB]
set sdc [input_file REPORT_SDC]

read_liberty $liberty
set_cmd_units -time ns

# PLACED BLOCK
read_db $odb
set block [ord::get_db_block]
set design [$block getName]
set dbu [$block getDefUnits]
set core [$block getCoreArea]
set die [$block getDieArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set die_area [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]

set placed [dict create]
set kinds [dict create]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    dict set placed [$instance getName] [$master getName]
    switch [$master getType] {
        CORE_SPACER { dict set kinds [$instance getName] fill }
        CORE_WELLTAP { dict set kinds [$instance getName] tap }
    }
}

# The placed block is dropped once its geometry is read, so that timing runs on the netlist as given.
# The odb's technology and masters stay for link_design.
odb::dbChip_destroy [[ord::get_db] getChip]

# NETLIST
read_verilog $netlist
link_design $design

set cell_area 0.0
set cell_count 0
set masters [dict create]
set listed [dict create]
foreach cell [get_cells *] {
    set name [get_full_name $cell]
    set liberty_cell [get_property $cell liberty_cell]
    if {$liberty_cell eq "" || $liberty_cell eq "NULL"} {
        error "$name: [get_property $cell ref_name] has no Liberty cell"
    }
    set master [get_name $liberty_cell]
    if {![dict exists $placed $name]} {
        error "$name: in the netlist, not in the odb"
    }
    if {[dict get $placed $name] ne $master} {
        error "$name: $master in the netlist, [dict get $placed $name] in the odb"
    }
    dict set listed $name 1
    if {[dict exists $kinds $name]} {
        continue
    }
    set cell_area [expr {$cell_area + [get_property $liberty_cell area]}]
    incr cell_count
    dict incr masters $master
}

# TAPS AND FILL
set tap_area 0.0
set tap_count 0
set fill_count 0
dict for {name master} $placed {
    if {![dict exists $kinds $name]} {
        if {![dict exists $listed $name]} {
            error "$name: $master in the odb, not in the netlist"
        }
        continue
    }
    if {[dict get $kinds $name] eq "fill"} {
        incr fill_count
        continue
    }
    set liberty_cell [get_lib_cells -quiet $master]
    if {[llength $liberty_cell] != 1} {
        error "$name: tap $master has no single Liberty cell"
    }
    set tap_area [expr {$tap_area + [get_property $liberty_cell area]}]
    incr tap_count
}

# CONSTRAINTS AND PARASITICS
read_sdc $sdc
read_spef $spef

set annotation [captured {report_parasitic_annotation -report_unannotated}]
puts -nonewline $annotation
if {![regexp {Found (\d+) unannotated drivers\.\n((?: \S+\n)*)} $annotation -> listed driver_pins]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partially_unannotated]} {
    error "report_parasitic_annotation: unread output"
}
if {[llength $driver_pins] != $listed} {
    error "report_parasitic_annotation: $listed unannotated drivers, [llength $driver_pins] listed"
}

# An output that drives no load has no wire to annotate.
set unannotated 0
set unloaded 0
foreach name $driver_pins {
    set pin [get_pins $name]
    set net [get_nets -quiet -of_objects $pin]
    set loads 0
    if {$net ne ""} {
        set loads [expr {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
                         + [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]}]
    }
    if {$loads} {
        incr unannotated
    } else {
        incr unloaded
    }
}

set no_input_delay [setup_count -no_input_delay]
set no_output_delay [setup_count -no_output_delay]
set unconstrained_endpoints [setup_count -unconstrained_endpoints]

# WORST PATH
set checks [captured {report_checks -path_delay max -unconstrained -format full -digits 4}]
puts $checks
set path_groups [regexp -all -line {^Startpoint: } $checks]
if {![regexp -line {^Startpoint: (\S+) \((.*)\)$} $checks -> startpoint start_text]
    || ![regexp -line {^Endpoint: (\S+) \((.*)\)$} $checks -> endpoint end_text]
    || ![regexp -line {^Path Group: (\S+)$} $checks -> path_group]
    || ![regexp -line {^\s+(-?\d+\.\d+)\s+data arrival time$} $checks -> arrival]} {
    error "report_checks: no path read"
}
set start_clock none
regexp {clocked by (\S+)} $start_text -> start_clock
set end_clock none
regexp {clocked by (\S+)} $end_text -> end_clock
if {[regexp -line {^\s+(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$} $checks -> slack]} {
    if {![regexp -line {^\s+(-?\d+\.\d+)\s+data required time$} $checks -> required]} {
        error "report_checks: no required time read"
    }
} elseif {[string match "*(Path is unconstrained)*" $checks]} {
    set slack unconstrained
    set required none
} else {
    error "report_checks: no slack read"
}

# LEAKAGE
set power [captured {report_power -digits 6}]
puts $power
if {![regexp -line {^Total\s+\S+\s+\S+\s+(\S+)\s+\S+} $power -> leakage]} {
    error "report_power: no total row"
}

# FIGURES
figure openroad_version [ord::openroad_version]
figure design $design
figure liberty [file tail $liberty]
figure cell_area [format %.4f $cell_area]
figure cell_count $cell_count
foreach master [lsort [dict keys $masters]] {
    figure cells.$master [dict get $masters $master]
}
figure tap_area [format %.4f $tap_area]
figure tap_count $tap_count
figure fill_count $fill_count
figure core_area [format %.4f $core_area]
figure die_area [format %.4f $die_area]
figure utilization [format %.5f [expr {($cell_area + $tap_area) / $core_area}]]
figure unannotated_drivers $unannotated
figure unloaded_drivers $unloaded
figure partially_unannotated_drivers $partially_unannotated
figure inputs_without_delay $no_input_delay
figure outputs_without_delay $no_output_delay
figure unconstrained_endpoints $unconstrained_endpoints
figure path_groups $path_groups
figure path_group $path_group
figure path_startpoint $startpoint
figure path_start_clock $start_clock
figure path_endpoint $endpoint
figure path_end_clock $end_clock
figure path_arrival_ns $arrival
figure path_required_ns $required
figure path_slack_ns $slack
figure leakage_w $leakage
