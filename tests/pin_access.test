# ----------------------------------------------------------------------
# pin_access.test   Tests of the signal pin access check
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $root tests cases]
set checker  [file join $root checks pin_access.tcl]
set standard [file join $root block tracks.tcl]
set tclsh    [info nameofexecutable]

source $checker

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc strip {text} {
    return [string map [list $::cases/ "" $::root/ ""] $text]
}

# Result lines of a LEF in one row orientation, with single spaces, or
# the error with the folders cut from its paths
proc judged {path {row N} {tracks_path ""}} {
    if {$tracks_path eq ""} {
        set tracks_path $::standard
    }
    if {[catch {
        set tracks [pin_access::read_tracks $tracks_path]
        lassign [pin_access::judge_lef $path $tracks] lines
    } message]} {
        return -code error [strip $message]
    }
    set found {}
    foreach line $lines {
        set line [regsub -all {\s+} [string trim $line] " "]
        set words [split $line " "]
        if {[lindex $words 2] in [list $row -]} {
            lappend found $line
        }
    }
    return $found
}

proc case {name} {
    return [file join $::cases $name]
}

# Committed or built cell LEFs; the site LEF holds no macro
proc cell_lefs {folder} {
    return [lsort [glob -nocomplain -directory $folder caloxa__*.lef]]
}

# Exit status and output of a command
proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [strip $output]]
}

# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

test pin_access-tracks {the committed track file gives met1 every 0.37 um from 0.185 um} -body {
    pin_access::read_tracks $standard
} -result {pitch 370 offset 185}

test pin_access-committed {every signal pin of every committed cell LEF passes} -body {
    set found {}
    foreach path [cell_lefs [file join $root lef]] {
        foreach row {N FS} {
            foreach line [judged $path $row] {
                lassign [split $line " "] macro pin - verdict
                lappend found "$macro $pin $row $verdict"
            }
        }
    }
    lsort $found
} -result {{caloxa__buf_2 A FS pass} {caloxa__buf_2 A N pass} {caloxa__buf_2 X FS pass} {caloxa__buf_2 X N pass} {caloxa__clkbuf_4 A FS pass} {caloxa__clkbuf_4 A N pass} {caloxa__clkbuf_4 X FS pass} {caloxa__clkbuf_4 X N pass} {caloxa__conb_1 HI FS pass} {caloxa__conb_1 HI N pass} {caloxa__conb_1 LO FS pass} {caloxa__conb_1 LO N pass} {caloxa__inv_1 A FS pass} {caloxa__inv_1 A N pass} {caloxa__inv_1 Y FS pass} {caloxa__inv_1 Y N pass} {caloxa__tap_1 - FS pass} {caloxa__tap_1 - N pass}}

test pin_access-built {no signal pin of a cell LEF in build/ fails} -body {
    set paths [cell_lefs [file join $root build lef]]
    if {[llength $paths] == 0} {
        error "no cell LEF in build/lef"
    }
    set failing {}
    foreach path $paths {
        foreach row {N FS} {
            foreach line [judged $path $row] {
                if {[lindex [split $line " "] 3] ne "pass"} {
                    lappend failing $line
                }
            }
        }
    }
    set failing
} -result {}

test pin_access-committed-buffers {pin A of both buffers lies on the met1 track at 1.665 um} -body {
    lmap cell {buf_2 clkbuf_4} {
        lindex [judged [file join $root lef caloxa__$cell.lef]] 0
    }
} -result {{caloxa__buf_2 A N pass 1 track, the lowest at y 1.665 with x 0.720 to 0.975} {caloxa__clkbuf_4 A N pass 1 track, the lowest at y 1.665 with x 0.915 to 1.200}}

# The LEFs that make lef wrote at commit e2cf4e5, before the redraw
test pin_access-before {pin A of both buffers as first drawn fits an mcon only 0.010 um off the track} -body {
    concat [judged [case pin_access_buf_2_before.lef]] \
        [judged [case pin_access_clkbuf_4_before.lef]]
} -result {{caloxa__buf_2 A N fail no mcon on a track; the nearest fit is centred at y 1.675, 0.010 from the track at 1.665} {caloxa__buf_2 X N pass 8 tracks, the lowest at y 0.925 with x 2.515 to 2.515} {caloxa__clkbuf_4 A N fail no mcon on a track; the nearest fit is centred at y 1.675, 0.010 from the track at 1.665} {caloxa__clkbuf_4 X N pass 8 tracks, the lowest at y 0.925 with x 2.355 to 2.355}}

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------
#
# Each pin of the short case is 0.005 um short of an mcon on the track at
# 1.665 um, below, above or across; the same pin of the fits case is just
# long enough.

test pin_access-short {a pin 0.005 um too short for an on-track mcon fails} -body {
    judged [case pin_access_short.lef]
} -result {{pin_short LOW N fail no mcon on a track; the nearest fit is centred at y 1.670, 0.005 from the track at 1.665} {pin_short HIGH N fail no mcon on a track; the nearest fit is centred at y 1.660, 0.005 from the track at 1.665} {pin_short FLAT N fail no mcon fits the pin} {pin_short NARROW N fail no mcon fits the pin}}

test pin_access-fits {a pin just long enough for an on-track mcon passes} -body {
    judged [case pin_access_fits.lef]
} -result {{pin_fits LOW N pass 1 track, the lowest at y 1.665 with x 0.585 to 0.585} {pin_fits HIGH N pass 1 track, the lowest at y 1.665 with x 1.065 to 1.065} {pin_fits FLAT N pass 1 track, the lowest at y 1.665 with x 1.385 to 1.715} {pin_fits NARROW N pass 5 tracks, the lowest at y 0.925 with x 2.085 to 2.085}}

test pin_access-off-track {a pin whose only mcon position is off the track fails} -body {
    lindex [judged [case pin_access_order.lef]] 2
} -result {pin_order NEAR_BELOW N fail no mcon on a track; the nearest fit is centred at y 1.675, 0.010 from the track at 1.665}

# ----------------------------------------------------------------------
# Several rectangles
# ----------------------------------------------------------------------
#
# The mcon may span rectangles that touch, since they are one li1 shape,
# and not a gap of 0.005 um between them.

test pin_access-union {an mcon within the union of touching rectangles passes} -body {
    judged [case pin_access_union.lef]
} -result {{pin_union JOINED N pass 1 track, the lowest at y 1.665 with x 0.585 to 0.585} {pin_union STEPPED N pass 1 track, the lowest at y 1.665 with x 1.215 to 1.215} {pin_union GAPPED N fail no mcon on a track; the nearest fit is centred at y 1.750, 0.085 from the track at 1.665} {pin_union SIDE N pass 1 track, the lowest at y 1.665 with x 1.885 to 1.915}}

test pin_access-union-helpers {union and intersection of intervals given out of order} -body {
    list [pin_access::merge {{5 9} {1 3} {3 4}}] \
        [pin_access::intersect {1 4 5 9} {3 6}] [pin_access::intersect {3 6} {1 4 5 9}]
} -result {{1 4 5 9} {3 4 5 6} {3 4 5 6}}

# ----------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------
#
# A passing pin names its lowest track and a failing one its nearest
# fit, each tried with the two candidates in both orders of the file.

test pin_access-lowest {the lowest on-track position is named in either order} -body {
    lrange [judged [case pin_access_order.lef]] 0 1
} -result {{pin_order LOW_FIRST N pass 2 tracks, the lowest at y 0.925 with x 0.585 to 0.585} {pin_order LOW_LAST N pass 2 tracks, the lowest at y 0.925 with x 1.085 to 1.085}}

test pin_access-nearest {the fit nearest a track is named, below or above the other} -body {
    lrange [judged [case pin_access_order.lef]] 2 4
} -result {{pin_order NEAR_BELOW N fail no mcon on a track; the nearest fit is centred at y 1.675, 0.010 from the track at 1.665} {pin_order NEAR_ABOVE N fail no mcon on a track; the nearest fit is centred at y 2.045, 0.010 from the track at 2.035} {pin_order TIED N fail no mcon on a track; the nearest fit is centred at y 1.675, 0.010 from the track at 1.665}}

# ----------------------------------------------------------------------
# Pins judged
# ----------------------------------------------------------------------

test pin_access-uses {supply pins are left out, a pin without USE is a signal, met1 alone fails} -body {
    judged [case pin_access_uses.lef]
} -result {{pin_uses CLK N pass 1 track, the lowest at y 1.665 with x 0.585 to 0.585} {pin_uses PLAIN N fail no mcon on a track; the nearest fit is centred at y 1.670, 0.005 from the track at 1.665} {pin_uses METAL N fail no li1 shape} {pin_rails - - pass no signal pin}}

# ----------------------------------------------------------------------
# Row orientation
# ----------------------------------------------------------------------

test pin_access-rows-agree {the committed tracks give both row orientations one result} -body {
    set differ {}
    foreach path [concat [cell_lefs [file join $root lef]] \
                      [lmap name {short fits union order uses} {case pin_access_$name.lef}]] {
        set flipped [string map {" FS " " N "} [judged $path FS]]
        if {$flipped ne [judged $path N]} {
            lappend differ [strip $path]
        }
    }
    set differ
} -result {}

test pin_access-flipped {tracks off the middle of the pitch fail a pin in the flipped row} -body {
    concat [judged [case pin_access_row.lef] N [case pin_access_tracks_offset.tcl]] \
        [judged [case pin_access_row.lef] FS [case pin_access_tracks_offset.tcl]]
} -result {{pin_row A N pass 1 track, the lowest at y 1.580 with x 0.585 to 0.815} {pin_row A FS fail no mcon on a track; the nearest fit is centred at y 1.580, 0.170 from the track at 1.750}}

test pin_access-height {a cell height of no whole number of met1 pitches cannot be judged} -body {
    judged [case pin_access_height.lef]
} -returnCodes error -result {pin_access_height.lef: MACRO pin_height is 4.075 um high, not a whole number of met1 pitches of 0.370 um, so rows differ in their tracks}

# ----------------------------------------------------------------------
# LEF that cannot be judged
# ----------------------------------------------------------------------

test pin_access-lef-missing {a missing LEF fails} -body {
    judged [case pin_access_nokit.lef]
} -returnCodes error -result {pin_access_nokit.lef: no such file}

test pin_access-lef-empty {an empty LEF fails} -body {
    judged [case pin_access_empty.lef]
} -returnCodes error -result {pin_access_empty.lef: no END LIBRARY}

test pin_access-lef-garbled {a RECT of three numbers fails} -body {
    judged [case pin_access_garbled.lef]
} -returnCodes error -result {pin_access_garbled.lef:17: unparsed line: RECT 0.500 1.580 0.900 ;}

test pin_access-lef-word {a RECT with a word for a number fails} -body {
    judged [case pin_access_word.lef]
} -returnCodes error -result {pin_access_word.lef:17: not a number: 1.58o in RECT 0.500 1.58o 0.900 1.750 ;}

test pin_access-lef-truncated {a LEF cut inside a port fails} -body {
    judged [case pin_access_truncated.lef]
} -returnCodes error -result {pin_access_truncated.lef: a PORT of PIN A of MACRO pin_truncated has no END}

test pin_access-lef-polygon {a POLYGON, which the check does not judge, fails} -body {
    judged [case pin_access_polygon.lef]
} -returnCodes error -result {pin_access_polygon.lef:17: unparsed line: POLYGON 0.500 1.580 0.900 1.580 0.900 1.750 0.500 1.750 ;}

test pin_access-lef-reversed {a RECT given upper corner first fails} -body {
    judged [case pin_access_reversed.lef]
} -returnCodes error -result {pin_access_reversed.lef:17: RECT 0.900 1.580 0.500 1.750 is empty or reversed}

test pin_access-lef-origin {a macro ORIGIN other than 0 0 fails} -body {
    judged [case pin_access_origin.lef]
} -returnCodes error -result {pin_access_origin.lef:8: MACRO pin_origin has ORIGIN 0.500 0.000, and only 0 0 is judged}

test pin_access-lef-no-macro {a LEF without a macro fails} -body {
    judged [case pin_access_no_macro.lef]
} -returnCodes error -result {pin_access_no_macro.lef: no MACRO}

test pin_access-lef-site {the site LEF is no cell LEF} -body {
    judged [file join $root lef caloxa_site.lef]
} -returnCodes error -result {lef/caloxa_site.lef:3: unparsed line: SITE caloxa_site}

# ----------------------------------------------------------------------
# Track file that cannot be judged
# ----------------------------------------------------------------------

test pin_access-tracks-missing {a missing track file fails} -body {
    judged [case pin_access_fits.lef] N [case pin_access_tracks_nokit.tcl]
} -returnCodes error -result {pin_access_tracks_nokit.tcl: no such file}

test pin_access-tracks-garbled {a met1 line without its last value fails} -body {
    judged [case pin_access_fits.lef] N [case pin_access_tracks_garbled.tcl]
} -returnCodes error -result {pin_access_tracks_garbled.tcl:3: unparsed line: make_tracks met1 -x_offset 0.185 -x_pitch 0.370 -y_offset 0.185 -y_pitch}

test pin_access-tracks-no-met1 {a track file without met1 fails} -body {
    judged [case pin_access_fits.lef] N [case pin_access_tracks_no_met1.tcl]
} -returnCodes error -result {pin_access_tracks_no_met1.tcl: no make_tracks line for met1}

test pin_access-tracks-twice {a track file with two met1 lines fails} -body {
    judged [case pin_access_fits.lef] N [case pin_access_tracks_twice.tcl]
} -returnCodes error -result {pin_access_tracks_twice.tcl:5: a second make_tracks line for met1}

test pin_access-tracks-bare-twice {a met1 line without options before a second one fails} -body {
    judged [case pin_access_fits.lef] N [case pin_access_tracks_bare_twice.tcl]
} -returnCodes error -result {pin_access_tracks_bare_twice.tcl:5: a second make_tracks line for met1}

test pin_access-tracks-zero-pitch {a met1 pitch of zero fails} -body {
    judged [case pin_access_fits.lef] N [case pin_access_tracks_zero_pitch.tcl]
} -returnCodes error -result {pin_access_tracks_zero_pitch.tcl:3: met1 -y_pitch 0.000 is not positive}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

test pin_access-command-pass {the committed LEFs exit 0} -body {
    lassign [run $tclsh $checker $standard {*}[cell_lefs [file join $root lef]]] status output
    list $status [lindex [split $output \n] end]
} -result {0 {pin_access: 0 of 8 signal pins fail}}

test pin_access-command-fail {a failing pin exits 1} -body {
    lassign [run $tclsh $checker $standard [case pin_access_buf_2_before.lef]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {pin_access: 1 of 2 signal pins fail}}

test pin_access-command-garbled {a LEF that cannot be judged exits 2, beside one that passes} -body {
    lassign [run $tclsh $checker $standard [case pin_access_garbled.lef] \
                 [case pin_access_fits.lef]] status output
    list $status [lrange [split $output \n] end-1 end]
} -result {2 {{pin_access: 0 of 4 signal pins fail} {pin_access: 1 of 2 LEF files cannot be judged}}}

test pin_access-command-tracks {a missing track file exits 2} -body {
    run $tclsh $checker [case pin_access_tracks_nokit.tcl] [case pin_access_fits.lef]
} -result {2 {pin_access: pin_access_tracks_nokit.tcl: no such file}}

test pin_access-command-usage {a call without a LEF exits 2} -body {
    run $tclsh $checker $standard
} -result {2 {usage: tclsh checks/pin_access.tcl TRACKS LEF...}}

cleanupTests
