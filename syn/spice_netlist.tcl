#!/usr/bin/env tclsh

package require json

lassign $argv json_path kit_path output_path
set top citra_seq
set subckt citra_seq_cells
set supplies {VPWR vdd VPB vdd VGND vss VNB vss}

proc fail {message} {
    puts stderr "spice_netlist: $message"
    exit 1
}

proc node {name} {
    set name [regsub -all {\[(\d+)\]} [string trimleft $name \\] {\1}]
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

# KIT PIN ORDER
set kit [open $kit_path]
while {[gets $kit line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        set pin_order($name) [regexp -all -inline {\S+} $pins]
    }
}
close $kit

set file [open $json_path]
set modules [dict get [json::json2dict [read $file]] modules]
set module [dict get $modules $top]
close $file

# NET NAMES
# Ports name their nets first, then the design's own names, and the rest are numbered.
set ports {}
dict for {port info} [dict get $module ports] {
    lappend ports [node $port]
    set net_name([lindex [dict get $info bits] 0]) [node $port]
}
dict for {name info} [dict get $module netnames] {
    if {[dict get $info hide_name]} {
        continue
    }
    set bits [dict get $info bits]
    set index 0
    foreach bit $bits {
        if {[string is integer $bit] && ![info exists net_name($bit)]} {
            set net_name($bit) [node [expr {[llength $bits] > 1 ? "${name}_$index" : $name}]]
        }
        incr index
    }
}

# INSTANCES
set lines {}
set count 0
set used {}
dict for {name cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![info exists pin_order($type)]} {
        fail "$type is not a cell of the kit"
    }
    set connections [dict get $cell connections]
    set directions [dict get $modules $type ports]
    set instance [expr {[dict get $cell hide_name] ? "Xu[incr count]" : "X[node $name]"}]
    set nodes {}
    foreach pin $pin_order($type) {
        if {[dict exists $supplies $pin]} {
            lappend nodes [dict get $supplies $pin]
            continue
        }
        if {![dict exists $connections $pin]} {
            if {[dict get $directions $pin direction] ne "output"} {
                fail "input $pin of $instance ($type) is not connected"
            }
            lappend nodes ${instance}_$pin
            continue
        }
        set bit [lindex [dict get $connections $pin] 0]
        if {![string is integer $bit]} {
            fail "pin $pin of $instance ($type) is tied to the constant $bit with no tie cell"
        }
        if {![info exists net_name($bit)]} {
            set net_name($bit) n$bit
        }
        lappend nodes $net_name($bit)
        dict incr used $bit
    }
    lappend lines "$instance [join $nodes] $type"
}

# Every net must reach a second pin, or a driver has no load or an input floats.
dict for {bit uses} $used {
    if {$uses < 2 && [lsearch $ports $net_name($bit)] < 0} {
        fail "net $net_name($bit) reaches one pin only"
    }
}

set out [open $output_path w]
puts $out ".subckt $subckt $ports vdd vss"
puts $out [join [lsort -dictionary $lines] \n]
puts $out ".ends $subckt"
close $out
puts "spice_netlist: [llength $lines] cells in $output_path"
