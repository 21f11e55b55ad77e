# ----------------------------------------------------------------------
# magic_rules_probe.tcl   Thick-oxide shapes under Magic's full rules
# ----------------------------------------------------------------------

drc off
snap internal
cellname rename (UNNAMED) probe

# Corners in um, painted in internal units of 0.005 um
proc paint_box {type x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 200)}}]
    paint $type
}

# bare MV P tap, with no licon
paint_box mvpsubdiff 0 0 0.5 0.5

# nwell with its MV N tap
paint_box nwell      2 0 4 3
paint_box mvnsubdiff 3.0 1.0 3.5 2.0

# MV N diffusion 0.40 and 0.30 um right of the nwell
paint_box mvndiff    4.40 0 5.40 0.5
paint_box mvndiff    4.30 2 5.30 2.5

# MV P tap 0.20 and 0.10 um left of the nwell
paint_box mvpsubdiff 1.30 0 1.80 0.5
paint_box mvpsubdiff 1.40 2 1.90 2.5

drc style drc(full)
select top cell
drc check
drc catchup
foreach {message boxes} [drc listall why] {
    foreach area $boxes {
        puts "why: [lmap value $area {format %.3f [expr {$value * 0.005}]}] $message"
    }
}
puts "probe: done"
quit -noprompt
