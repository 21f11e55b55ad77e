# ----------------------------------------------------------------------
# netlists.tcl   Schematics and netlists of the swept points
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------
#
# Each point is netlisted by xschem from a copy of the cell's schematic
# that differs only in the W, L and mult of its devices. Every finger is
# one device of the netlist, W the finger width and mult the finger count,
# as Magic extracts the drawn cell. The kit's models shift the threshold
# by the whole W of a device of several nf, so a point netlisted with nf
# would leak less than the cell drawn at it. The schematic states the
# diffusion geometry of one finger as expressions of W and mult.

# Schematic text with new attribute values on named instances
# changes  instance name, then a dict of attribute and value
proc sizing::resize_schematic {text changes path} {
    set output {}
    set done {}
    foreach {kind part} [schematic_parts $text $path] {
        if {$kind eq "line"} {
            lappend output $part
            continue
        }
        set attributes [lindex $part 6]
        set name ""
        regexp {(?:^|\s)name=([^\s"]+)} $attributes -> name
        if {[dict exists $changes $name]} {
            if {$name in $done} {
                error "$path has two instances named $name"
            }
            dict for {key value} [dict get $changes $name] {
                set count [regsub -all "(^|\\s)$key=(\"\[^\"\]*\"|\[^\\s\"\]*)" \
                    $attributes "\\1$key=$value" attributes]
                if {$count != 1} {
                    error "$path: $name has $count $key attributes instead of one"
                }
            }
            lappend done $name
            set part [format "C {%s} %s %s %s %s {%s}" {*}[lrange $part 1 5] $attributes]
        }
        lappend output {*}[split $part \n]
    }
    foreach name [dict keys $changes] {
        if {$name ni $done} {
            error "$path has no instance named $name"
        }
    }
    return [join $output \n]
}

# Attribute changes that give a point's sizes to the cell's devices
proc sizing::point_changes {cell point} {
    set settings [cell_settings $cell]
    dict with point {}
    return [dict create \
        [dict get $settings n] [dict create W [snap [expr {$wn / $fingers}]] \
            L $nlength nf 1 mult $fingers] \
        [dict get $settings p] [dict create W [snap [expr {$wp / $fingers}]] \
            L $plength nf 1 mult $fingers]]
}

proc sizing::xschemrc {} {
    variable xschemrc_path
    return [kit_file $xschemrc_path "xschem settings"]
}

# Netlist every schematic of a list into the folder with one xschem
# process. xschem keeps state in HOME, so it gets a folder of its own.
# The kit's xschemrc opens a listening port for a waveform viewer, and
# the sweep closes it again, since it shows no waveforms.
proc sizing::netlist_schematics {folder schematics} {
    set program [auto_execok xschem]
    if {$program eq ""} {
        error "xschem not found on PATH"
    }
    foreach schematic $schematics {
        if {![file readable $schematic]} {
            error "cannot read schematic $schematic"
        }
    }
    set home [file join $folder home]
    file mkdir [file join $home .xschem]
    set script [file join $folder netlist.tcl]
    set lines {}
    foreach schematic $schematics {
        set name [file rootname [file tail $schematic]]
        lappend lines \
            [list xschem load [file normalize $schematic]] \
            [list xschem set netlist_name $name.spice] \
            "xschem netlist"
    }
    write_file $script [join $lines \n]\n

    set log [file join $folder netlist.log]
    set command [list env HOME=$home {*}$program -x -q --rcfile [xschemrc] \
        --tcl {set bespice_listen_port 0; set undo_type memory; set top_is_subckt 1} \
        -o [file normalize $folder] --script [file normalize $script]]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        error "xschem failed ($message), see $log"
    }

    set netlists {}
    foreach schematic $schematics {
        set name [file rootname [file tail $schematic]]
        set netlist [file join $folder $name.spice]
        if {![file exists $netlist] || [file size $netlist] == 0} {
            error "xschem wrote no netlist for $schematic, see $log"
        }
        lappend netlists $netlist
    }
    return $netlists
}

# Ports and device lines of one subcircuit of a netlist
proc sizing::read_subcircuit {path name} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set text [read_file $path]
    regsub -all {\n\+} $text { } text
    set ports {}
    set devices {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            if {$found} {
                error "$path: subcircuit $name defined twice"
            }
            set ports [lrange $words 2 end]
            set inside 1
            set found 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x"} {
            lappend devices $words
        }
    }
    if {!$found} {
        error "$path: no subcircuit $name"
    }
    return [list $ports $devices]
}

# MOS devices of a subcircuit, each a dict of name, kind, nodes and the
# numeric w, l, nf and m. Parameters keep their case as written, so both
# W= and w= are read.
proc sizing::devices {path name} {
    lassign [read_subcircuit $path $name] ports lines
    set devices {}
    foreach words $lines {
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^sky130_fd_pr__([np])fet_g5v0d10v5$} $word -> kind]} {
                set model $kind
            }
        }
        if {$model eq ""} {
            error "$path: [lindex $words 0] is not a thick-oxide MOS device"
        }
        set values [dict create nf 1 m 1]
        foreach word $words {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            }
        }
        foreach key {w l nf m} {
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                error "$path: [lindex $words 0] has no numeric [string toupper $key]"
            }
        }
        lappend devices [dict create name [lindex $words 0] kind $model \
            nodes [lrange $words 1 4] \
            w [dict get $values w] l [dict get $values l] \
            nf [dict get $values nf] m [dict get $values m]]
    }
    return [list $ports $devices]
}

# Total W, finger count and lengths of the MOS devices of a subcircuit,
# summed by kind, or by kind and gate net. A device of nf fingers and m
# copies counts nf times m fingers and m times its W.
proc sizing::device_sizes {path name {by kind}} {
    lassign [devices $path $name] ports devices
    set sizes [dict create]
    foreach device $devices {
        set copies [dict get $device m]
        set key [dict get $device kind]
        if {$by eq "gate"} {
            lappend key [lindex [dict get $device nodes] 1]
        }
        dict update sizes $key entry {
            if {![info exists entry]} {
                set entry [dict create width 0 lengths {} fingers 0]
            }
            dict set entry width [expr {[dict get $entry width] + [dict get $device w] * $copies}]
            dict set entry fingers [expr {[dict get $entry fingers] + [dict get $device nf] * $copies}]
            set lengths [dict get $entry lengths]
            lappend lengths [format %.3f [dict get $device l]]
            dict set entry lengths [lsort -unique $lengths]
        }
    }
    return [list $ports $sizes]
}

# Differences between the devices of a netlist and the sizes of a point
proc sizing::size_misses {sizes point} {
    dict with point {}
    return [sum_misses $sizes [list \
        n N "N device" $wn $nlength $fingers \
        p P "P device" $wp $plength $fingers]]
}

# Differences between summed device sizes and the wanted ones, each given
# as key, label, noun, total width, length and finger count
proc sizing::sum_misses {sizes wanted} {
    set misses {}
    set keys {}
    foreach {key label noun width length fingers} $wanted {
        lappend keys $key
        if {![dict exists $sizes $key]} {
            lappend misses "no $noun"
            continue
        }
        set entry [dict get $sizes $key]
        if {abs([dict get $entry width] - $width) > 1e-6} {
            lappend misses "$label width [dict get $entry width], not [format %.3f $width]"
        }
        if {[llength [dict get $entry lengths]] != 1
                || abs([lindex [dict get $entry lengths] 0] - $length) > 1e-6} {
            lappend misses "$label length [join [dict get $entry lengths] {, }], not $length"
        }
        if {[dict get $entry fingers] != $fingers} {
            lappend misses "$label [dict get $entry fingers] fingers, not $fingers"
        }
    }
    foreach key [dict keys $sizes] {
        if {$key ni $keys} {
            lappend misses "unexpected [string toupper [lindex $key 0]] device[expr {
                [llength $key] > 1 ? " gated by [lindex $key 1]" : ""}]"
        }
    }
    return $misses
}

# Differences between the devices of a cell's netlist and a point
proc sizing::netlist_misses {cell path name point} {
    set flavour [flavour $cell]
    return [${flavour}::size_misses \
        [lindex [device_sizes $path $name [set ${flavour}::group_by]] 1] $point]
}

# Netlist each point from the cell's schematic and record where it lies
proc sizing::netlist_points {cell points folder} {
    variable root
    set flavour [flavour $cell]
    set schematic [file join $root cells $cell $cell.sch]
    if {[info procs ${flavour}::schematic] ne ""} {
        set schematic [${flavour}::schematic $cell]
    }
    if {![file readable $schematic]} {
        error "cannot read schematic $schematic"
    }
    set text [read_file $schematic]
    file mkdir $folder

    set copies {}
    set index 0
    foreach point $points {
        incr index
        set copy [file join $folder ${cell}_$index.sch]
        write_file $copy [resize_schematic $text [${flavour}::point_changes $cell $point] $schematic]
        lappend copies $copy
    }
    set netlists [netlist_schematics $folder $copies]

    set result {}
    set index 0
    foreach point $points netlist $netlists {
        incr index
        set name ${cell}_$index
        set misses [netlist_misses $cell $netlist $name $point]
        if {[llength $misses]} {
            error "$netlist differs from point $index: [join $misses {; }]"
        }
        set ports [lindex [read_subcircuit $netlist $name] 0]
        lappend result [dict merge $point [dict create \
            netlist $netlist subcircuit $name ports $ports wiring [set ${flavour}::wiring]]]
    }
    return $result
}

# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

# Instances of an xschem schematic as dicts of symbol and attributes
proc sizing::read_schematic {path} {
    if {![file readable $path]} {
        error "cannot read schematic $path"
    }
    set instances {}
    foreach {kind part} [schematic_parts [read_file $path] $path] {
        if {$kind ne "instance"} {
            continue
        }
        set attributes [dict create]
        foreach {all key value} [regexp -all -inline \
                {([A-Za-z_][A-Za-z0-9_]*)=("(?:[^"\\]|\\.)*"|[^\s"]*)} [lindex $part 6]] {
            dict set attributes $key $value
        }
        lappend instances [dict create symbol [lindex $part 1] attributes $attributes]
    }
    return $instances
}

# Parts of an xschem schematic in order, each a kind and its text: line
# for a line outside any instance, instance for a whole instance record
proc sizing::schematic_parts {text path} {
    set parts {}
    set record ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$record eq ""} {
            if {![string match "C *" $line]} {
                lappend parts line $line
                continue
            }
            set first $number
            set record $line
        } else {
            append record \n $line
        }
        if {![info complete $record]} {
            continue
        }
        if {[catch {llength $record} length] || $length != 7} {
            error "$path line $first: unparsed instance: [lindex [split $record \n] 0]"
        }
        lappend parts instance $record
        set record ""
    }
    if {$record ne ""} {
        error "$path line $first: instance with unbalanced braces"
    }
    return $parts
}

# W, L and nf of the one instance of a name, checked against its symbol
proc sizing::device_size {instances name symbol path} {
    set matches {}
    foreach instance $instances {
        set attributes [dict get $instance attributes]
        if {[dict exists $attributes name] && [dict get $attributes name] eq $name} {
            lappend matches $instance
        }
    }
    if {[llength $matches] != 1} {
        error "$path has [llength $matches] instances named $name instead of one"
    }
    set instance [lindex $matches 0]
    set attributes [dict get $instance attributes]
    if {[file tail [dict get $instance symbol]] ne "$symbol.sym"} {
        error "$path: $name is [dict get $instance symbol], not $symbol"
    }
    set size [dict create]
    foreach {key field} {W width L length nf fingers mult mult} {
        if {![dict exists $attributes $key]} {
            error "$path: $name has no $key"
        }
        set value [dict get $attributes $key]
        if {![string is double -strict $value]} {
            error "$path: $name has $key=$value, not a number"
        }
        dict set size $field $value
    }
    return $size
}

# Compare the N and P sizes of a cell's schematic with the chosen point
# of its report
proc sizing::check_schematic {cell report schematic} {
    set settings [cell_settings $cell]
    set symbols [dict create \
        [dict get $settings n] nfet_g5v0d10v5 [dict get $settings p] pfet_g5v0d10v5]
    return [check_changes $schematic $report \
        [point_changes $cell [chosen_point $report]] $symbols]
}

# Compare the W, L, nf and mult of a schematic's devices with the values
# that the report's chosen point gives them
proc sizing::check_changes {schematic report changes symbols} {
    set instances [read_schematic $schematic]
    set misses {}
    dict for {name wanted} $changes {
        set symbol [dict get $symbols $name]
        set size [device_size $instances $name $symbol $schematic]
        foreach {field key} {width W length L fingers nf mult mult} {
            set have [dict get $size $field]
            if {abs($have - [dict get $wanted $key]) > 1e-6} {
                lappend misses "$name $key $have, report [dict get $wanted $key]"
            }
        }
    }
    if {[llength $misses]} {
        error "$schematic differs from $report: [join $misses {; }]"
    }
    return ok
}
