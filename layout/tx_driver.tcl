# GEOMETRY
proc iu {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
    paint $layer
}

proc label_at {net layer x y} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    label $net FreeSans 0.1um 0 0 0 c $layer
}

# Reads a generated cell's rectangles, in microns of the parent once placed at (x, y).
proc cell_rects {inst x y} {
    set cell [instance list celldef $inst]
    if {![file exists $cell.mag]} {
        writeall force $cell
    }
    set text [read [set f [open $cell.mag]]]
    close $f
    set unit [expr {[regexp {magscale 1 2} $text] ? 200.0 : 100.0}]
    set rects {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line - layer]} continue
        if {$layer eq "checkpaint" || ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line - x1 y1 x2 y2]} continue
        lappend rects [list $layer [expr {$x1 / $unit}] [expr {$y1 / $unit}] [expr {$x2 / $unit}] [expr {$y2 / $unit}]]
    }
    set bx1 [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]]
    set by1 [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 2}]]
    set placed {}
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        lappend placed [list $layer [expr {$x1 - $bx1 + $x}] [expr {$y1 - $by1 + $y}] [expr {$x2 - $bx1 + $x}] [expr {$y2 - $by1 + $y}]]
    }
    return $placed
}

# The contacts of a placed device: diffusion strips across its middle, gate or head pads above and
# below, and its bounding box.
proc device_shape {inst x y} {
    set rects [cell_rects $inst $x $y]
    set xs1 [lmap r $rects {lindex $r 1}]
    set ys1 [lmap r $rects {lindex $r 2}]
    set xs2 [lmap r $rects {lindex $r 3}]
    set ys2 [lmap r $rects {lindex $r 4}]
    set shape [dict create rects $rects strips {} top {} bottom {} \
        fbox [list [tcl::mathfunc::min {*}$xs1] [tcl::mathfunc::min {*}$ys1] [tcl::mathfunc::max {*}$xs2] [tcl::mathfunc::max {*}$ys2]]]
    set gx1 1e9
    set gx2 -1e9
    set gy1 1e9
    set gy2 -1e9
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        if {$layer in {nmos pmos}} {
            set gx1 [expr {min($gx1, $x1)}]
            set gx2 [expr {max($gx2, $x2)}]
            set gy1 [expr {min($gy1, $y1)}]
            set gy2 [expr {max($gy2, $y2)}]
        }
    }
    if {$gx1 > $gx2} {
        lassign [dict get $shape fbox] gx1 gy1 gx2 gy2
        set ymid [expr {($gy1 + $gy2) / 2.0}]
        set gy1 $ymid
        set gy2 $ymid
        set gx1 -1e9
        set gx2 1e9
    }
    set ymid [expr {($gy1 + $gy2) / 2.0}]
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        if {$layer ne "viali"} continue
        if {$x2 < $gx1 - 0.4 || $x1 > $gx2 + 0.4} continue
        set c [list $x1 $y1 $x2 $y2]
        if {$y1 < $ymid && $y2 > $ymid} {
            dict lappend shape strips $c
        } elseif {$y1 > $ymid} {
            dict lappend shape top $c
        } else {
            dict lappend shape bottom $c
        }
    }
    foreach k {strips top bottom} {
        dict set shape $k [lsort -real -index 0 [dict get $shape $k]]
    }
    return $shape
}

# DEVICES
proc place {generator inst x y args} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    magic::gencell sky130::$generator $inst {*}$args
    select cell $inst
    move to [iu $x] [iu $y]
    select clear
    return [device_shape $inst $x $y]
}

# A via with its metals carried past it, along x (h), y (v) or both.
proc via {layer x1 y1 x2 y2 {dir hv}} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3} $layer]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4} $layer]
    set e [dict get {via1 0.06 via2 0.1 via3 0.1} $layer]
    set ex [expr {[string match *h* $dir] ? $e : 0}]
    set ey [expr {[string match *v* $dir] ? $e : 0}]
    foreach metal [list $lower $upper] {
        rect $metal [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

# A transistor with its gate fingers joined by met1 bars above and below the fingers and a link on the
# left, the even diffusion strips on a met2 bar below and the odd strips on one above. The pins are
# the ends of those bars, where the column's tracks pick them up.
proc mos {kind inst x y w l nf} {
    set shape [place sky130_fd_pr__${kind}_01v8 $inst $x $y w $w l $l nf $nf guard 0 topc 1 botc 1 \
                   full_metal 1 viasrc 100 viadrn 100 viagate 100]
    set strips [dict get $shape strips]
    set sx1 [lindex $strips 0 0]
    set sx2 [lindex $strips end 2]
    set sy1 [lindex $strips 0 1]
    set sy2 [lindex $strips 0 3]
    set right [expr {$sx2 + 0.3}]
    set link [expr {$sx1 - 0.03 - 0.16 - 0.2}]
    set bars {}
    foreach side {top bottom} {
        set pads [dict get $shape $side]
        if {[llength $pads] == 0} continue
        set py1 [expr {[lindex $pads 0 1] - 0.03}]
        set py2 [expr {[lindex $pads 0 3] + 0.03}]
        set px2 [expr {[lindex $pads end 2] + 0.03}]
        if {$side eq "top"} {
            set px2 [expr {max($px2, $right)}]
        }
        rect metal1 $link $py1 $px2 $py2
        dict set bars $side [list $px2 $py1 $py2]
    }
    set ys {}
    dict for {side bar} $bars {
        lappend ys [lindex $bar 1] [lindex $bar 2]
    }
    set gy1 [tcl::mathfunc::min {*}$ys]
    set gy2 [tcl::mathfunc::max {*}$ys]
    rect metal1 $link $gy1 [expr {$link + 0.2}] $gy2
    set top [expr {max($gy2, $sy2 + 0.1) + 0.4}]
    set bottom [expr {min($gy1, $sy1 - 0.1) - 0.4}]
    if {[dict exists $bars top]} {
        set gpin [concat metal1 [dict get $bars top]]
    } else {
        set bar [dict get $bars bottom]
        rect metal1 [lindex $bar 0] [lindex $bar 1] $right [lindex $bar 2]
        set gpin [list metal1 $right [lindex $bar 1] [lindex $bar 2]]
    }
    set i 0
    set ends {{} {}}
    foreach s $strips {
        set cx [expr {([lindex $s 0] + [lindex $s 2]) / 2.0}]
        set vy1 [expr {max([lindex $s 1] + 0.06, ($sy1 + $sy2) / 2.0 - 1.5)}]
        set vy2 [expr {min([lindex $s 3] - 0.06, ($sy1 + $sy2) / 2.0 + 1.5)}]
        if {$vy2 - $vy1 < 0.26} {
            set vy1 [expr {($vy1 + $vy2) / 2.0 - 0.13}]
            set vy2 [expr {$vy1 + 0.26}]
        }
        via via1 [expr {$cx - 0.13}] $vy1 [expr {$cx + 0.13}] $vy2 v
        if {$i % 2 == 0} {
            rect metal2 [expr {$cx - 0.13}] $bottom [expr {$cx + 0.13}] $vy2
        } else {
            rect metal2 [expr {$cx - 0.13}] $vy1 [expr {$cx + 0.13}] $top
        }
        lset ends [expr {$i % 2}] [concat [lindex $ends [expr {$i % 2}]] $cx]
        incr i
    }
    set a [lindex $ends 0]
    set b [lindex $ends 1]
    rect metal2 [expr {[lindex $a 0] - 0.13}] [expr {$bottom - 0.3}] [expr {[lindex $a end] + 0.13}] $bottom
    rect metal2 [expr {[lindex $b 0] - 0.13}] $top [expr {[lindex $b end] + 0.13}] [expr {$top + 0.3}]
    set fb [dict get $shape fbox]
    return [dict create \
        gate $gpin \
        a [list metal2 [expr {[lindex $a end] + 0.13}] [expr {$bottom - 0.3}] $bottom] \
        b [list metal2 [expr {[lindex $b end] + 0.13}] $top [expr {$top + 0.3}]] \
        box [list [expr {$link - 0.1}] [expr {$bottom - 0.3}] [expr {max([lindex $fb 2], $right)}] [expr {$top + 0.3}]]]
}

# A poly resistor standing upright. Its pins are met1 stubs off the middle of each head.
proc resistor {generator inst x y args} {
    set shape [place $generator $inst $x $y {*}$args guard 0 full_metal 1]
    set fb [dict get $shape fbox]
    set pins {}
    foreach side {top bottom} {
        set pads [dict get $shape $side]
        set x1 [tcl::mathfunc::min {*}[lmap p $pads {lindex $p 0}]]
        set x2 [tcl::mathfunc::max {*}[lmap p $pads {lindex $p 2}]]
        set y1 [tcl::mathfunc::min {*}[lmap p $pads {lindex $p 1}]]
        set y2 [tcl::mathfunc::max {*}[lmap p $pads {lindex $p 3}]]
        set yc [expr {($y1 + $y2) / 2.0}]
        dict set pins $side [list metal1 [expr {$x2 + 0.03}] [expr {$yc - 0.13}] [expr {$yc + 0.13}]]
    }
    return [dict create top [dict get $pins top] bottom [dict get $pins bottom] box $fb]
}

proc layer_rects {shape layer} {
    set found {}
    foreach r [dict get $shape rects] {
        if {[lindex $r 0] eq $layer} { lappend found [lrange $r 1 end] }
    }
    return $found
}

# A MIM capacitor. The generator brings its bottom plate up to a met4 strip on the right. The top plate
# leaves on met4 above that strip.
proc mim {inst x y w l} {
    set shape [place sky130_fd_pr__cap_mim_m3_1 $inst $x $y w $w l $l]
    set fb [dict get $shape fbox]
    set cc [lindex [layer_rects $shape mimcapcontact] 0]
    set m4 [layer_rects $shape metal4]
    set sx1 [tcl::mathfunc::max {*}[lmap r $m4 {lindex $r 0}]]
    set sx2 [tcl::mathfunc::max {*}[lmap r $m4 {lindex $r 2}]]
    set sy2 [tcl::mathfunc::max {*}[lmap r $m4 {lindex $r 3}]]
    set strip_x1 [expr {$sx2 - 0.48}]
    set cx1 [lindex $cc 0]
    set cx2 [lindex $cc 2]
    set cy2 [lindex $cc 3]
    set lift [expr {$sy2 + 0.6}]
    rect metal4 $cx1 [expr {$cy2 - 0.5}] [expr {$cx1 + 1.0}] [expr {$lift + 0.8}]
    rect metal4 $cx1 $lift [expr {$sx2 + 0.5}] [expr {$lift + 0.8}]
    set yb [expr {([lindex $fb 1] + [lindex $fb 3]) / 2.0}]
    rect metal4 $strip_x1 [expr {$yb - 0.4}] [expr {$sx2 + 0.5}] [expr {$yb + 0.4}]
    return [dict create top [list metal4 [expr {$sx2 + 0.5}] $lift [expr {$lift + 0.8}]] \
                bottom [list metal4 [expr {$sx2 + 0.5}] [expr {$yb - 0.4}] [expr {$yb + 0.4}]] \
                box [list [lindex $fb 0] [lindex $fb 1] [expr {$sx2 + 0.5}] [expr {$lift + 0.8}]]]
}

# A MIM array from the generator, which joins the top plates and the bottom plates with met4 stubs that
# leave through its top and bottom edges. The top plates are picked up above the array and the bottom
# plates below it.
proc mim_array {inst x y w l nx ny} {
    set shape [place sky130_fd_pr__cap_mim_m3_1 $inst $x $y w $w l $l nx $nx ny $ny]
    set m4 [layer_rects $shape metal4]
    set v3 [layer_rects $shape via3]
    set ytop [tcl::mathfunc::max {*}[lmap r $m4 {lindex $r 3}]]
    set ybot [tcl::mathfunc::min {*}[lmap r $m4 {lindex $r 1}]]
    set xmax [tcl::mathfunc::max {*}[lmap r $m4 {lindex $r 2}]]
    set xmin [tcl::mathfunc::min {*}[lmap r $m4 {lindex $r 0}]]
    set right [expr {$xmax + 0.5}]
    foreach r $m4 {
        lassign $r x1 y1 x2 y2
        set bottom_plate 0
        foreach v $v3 {
            if {$x2 > [lindex $v 0] - 0.25 && $x1 < [lindex $v 2] + 0.25} { set bottom_plate 1 }
        }
        if {abs($y2 - $ytop) < 0.001 && !$bottom_plate} {
            rect metal4 $x1 $y2 $x2 [expr {$ytop + 0.8}]
        }
        if {abs($y1 - $ybot) < 0.001 && $bottom_plate} {
            rect metal4 $x1 [expr {$ybot - 0.8}] $x2 $y1
        }
    }
    rect metal4 $xmin [expr {$ytop + 0.8}] $right [expr {$ytop + 1.8}]
    rect metal4 $xmin [expr {$ybot - 1.8}] $right [expr {$ybot - 0.8}]
    return [dict create top [list metal4 $right [expr {$ytop + 0.8}] [expr {$ytop + 1.8}]] \
                bottom [list metal4 $right [expr {$ybot - 1.8}] [expr {$ybot - 0.8}]] \
                box [list $xmin [expr {$ybot - 1.8}] $right [expr {$ytop + 1.8}]]]
}

# TAPS
proc tap_strip {well x y1 y2 {strap 1}} {
    set diffusion [expr {$well eq "n" ? "nsd" : "psd"}]
    set contact [expr {$well eq "n" ? "nsc" : "psc"}]
    rect $diffusion [expr {$x - 0.13}] [expr {$y1 - 0.13}] [expr {$x + 0.3}] [expr {$y2 + 0.13}]
    rect $contact $x $y1 [expr {$x + 0.17}] $y2
    rect locali $x [expr {$y1 - 0.08}] [expr {$x + 0.17}] [expr {$y2 + 0.08}]
    if {$strap} {
        rect viali $x [expr {$y1 + 0.1}] [expr {$x + 0.17}] [expr {$y2 - 0.1}]
        rect metal1 [expr {$x - 0.03}] $y1 [expr {$x + 0.2}] $y2
    } else {
        foreach y [list $y1 [expr {$y2 - 0.26}]] {
            rect viali $x [expr {$y + 0.045}] [expr {$x + 0.17}] [expr {$y + 0.215}]
            rect metal1 [expr {$x - 0.1}] [expr {$y - 0.02}] [expr {$x + 0.27}] [expr {$y + 0.28}]
        }
    }
}

proc tap_bar {well x1 x2 y {strap 1}} {
    set diffusion [expr {$well eq "n" ? "nsd" : "psd"}]
    set contact [expr {$well eq "n" ? "nsc" : "psc"}]
    rect $diffusion [expr {$x1 - 0.13}] [expr {$y - 0.13}] [expr {$x2 + 0.13}] [expr {$y + 0.3}]
    rect $contact $x1 $y $x2 [expr {$y + 0.17}]
    rect locali [expr {$x1 - 0.08}] $y [expr {$x2 + 0.08}] [expr {$y + 0.17}]
    if {$strap} {
        rect viali [expr {$x1 + 0.1}] $y [expr {$x2 - 0.1}] [expr {$y + 0.17}]
    }
}

# COLUMNS
# A column stacks its devices upwards from (x, y) in groups, each group on a p-tap strip (well p, body
# vss) or in an n-well with its own n-tap strip tied to the group's body net. Every net of the column
# gets a met3 track on the right, and each pin runs to its track on its own layer.
proc column {name x y groups} {
    global tracks widths
    set cursor $y
    set pins {}
    set right [expr {$x + 1.0}]
    foreach group $groups {
        lassign $group well body devs
        set y0 $cursor
        set cursor [expr {$cursor + 0.9}]
        foreach dev $devs {
            set rest [lassign $dev type inst]
            switch $type {
                nfet - pfet {
                    lassign $rest w l nf g a b
                    set d [mos $type $inst [expr {$x + 1.4}] [expr {$cursor + 0.9}] $w $l $nf]
                    lappend pins [concat $g [dict get $d gate]] [concat $a [dict get $d a]] [concat $b [dict get $d b]]
                }
                res {
                    lassign $rest generator params t b
                    set d [resistor $generator $inst [expr {$x + 1.6}] [expr {$cursor + 0.6}] {*}$params]
                    lappend pins [concat $t [dict get $d top]] [concat $b [dict get $d bottom]]
                }
                resrow {
                    lassign $rest generator params count t b
                    set heads {}
                    for {set i 0} {$i < $count} {incr i} {
                        set d [resistor $generator ${inst}_$i [expr {$x + 1.6 + 2.0 * $i}] [expr {$cursor + 0.6}] {*}$params]
                        lappend heads $d
                    }
                    foreach side {top bottom} net [list $t $b] {
                        lassign [dict get [lindex $heads 0] $side] layer px y1 y2
                        lassign [dict get [lindex $heads end] $side] layer px2
                        rect metal1 [expr {$x + 1.6}] $y1 $px2 $y2
                        lappend pins [list $net metal1 $px2 $y1 $y2]
                    }
                    set d [dict create box [list [expr {$x + 1.6}] [lindex [dict get [lindex $heads 0] box] 1] \
                        [lindex [dict get [lindex $heads end] box] 2] [lindex [dict get [lindex $heads 0] box] 3]]]
                }
                mim {
                    lassign $rest w l t b
                    set d [mim $inst [expr {$x + 1.4}] $cursor $w $l]
                    lappend pins [concat $t [dict get $d top]] [concat $b [dict get $d bottom]]
                }
                array {
                    lassign $rest w l nx ny t b
    set d [mim_array $inst [expr {$x + 1.4}] [expr {$cursor + 2.0}] $w $l $nx $ny]
                    lappend pins [concat $t [dict get $d top]] [concat $b [dict get $d bottom]]
                }
                link {
                    lassign $rest w l t b
                    set lx [expr {$x + 1.4}]
                    rect metal1 $lx $cursor [expr {$lx + $w}] [expr {$cursor + 1.0}]
                    rect rmetal1 $lx [expr {$cursor + 1.0}] [expr {$lx + $w}] [expr {$cursor + 1.0 + $l}]
                    rect metal1 $lx [expr {$cursor + 1.0 + $l}] [expr {$lx + $w}] [expr {$cursor + 2.0 + $l}]
                    lappend pins [list $b metal1 [expr {$lx + $w}] [expr {$cursor + 0.37}] [expr {$cursor + 0.63}]]
                    lappend pins [list $t metal1 [expr {$lx + $w}] [expr {$cursor + 1.37 + $l}] [expr {$cursor + 1.63 + $l}]]
                    set d [dict create box [list $lx $cursor [expr {$lx + $w}] [expr {$cursor + 2.0 + $l}]]]
                }
            }
            set cursor [expr {[lindex [dict get $d box] 3] + 0.6}]
            set right [expr {max($right, [lindex [dict get $d box] 2])}]
        }
        set y1 [expr {$cursor + 0.3}]
        if {$well eq "n"} {
            set y1 [expr {$cursor + 1.0}]
            rect nwell $x [expr {$y0 + 0.3}] [expr {$right + 1.5}] $y1
            tap_strip n [expr {$x + 0.5}] [expr {$y0 + 0.8}] [expr {$y1 - 0.44}]
            tap_strip n [expr {$right + 0.8}] [expr {$y0 + 0.8}] [expr {$y1 - 0.44}] 0
            tap_bar n [expr {$x + 0.5}] [expr {$right + 0.97}] [expr {$y1 - 0.655}]
            tap_bar n [expr {$x + 0.5}] [expr {$right + 0.97}] [expr {$y0 + 0.8}] 0
            lappend pins [list $body metal1 [expr {$right + 1.0}] [expr {$y1 - 0.7}] [expr {$y1 - 0.44}]]
            rect metal1 [expr {$x + 0.47}] [expr {$y1 - 0.7}] [expr {$right + 1.0}] [expr {$y1 - 0.44}]
            set cursor [expr {$y1 + 1.5}]
        } elseif {$well eq "p"} {
            set y1 [expr {$cursor + 0.6}]
            tap_strip p [expr {$x + 0.3}] [expr {$y0 + 0.3}] [expr {$y1 - 0.3}]
            tap_strip p [expr {$right + 0.8}] [expr {$y0 + 0.3}] [expr {$y1 - 0.3}] 0
            tap_bar p [expr {$x + 0.3}] [expr {$right + 0.97}] [expr {$y0 + 0.385}]
            tap_bar p [expr {$x + 0.3}] [expr {$right + 0.97}] [expr {$y1 - 0.47}] 0
            lappend pins [list vss metal1 [expr {$right + 1.0}] [expr {$y0 + 0.34}] [expr {$y0 + 0.6}]]
            rect metal1 [expr {$x + 0.27}] [expr {$y0 + 0.34}] [expr {$right + 1.0}] [expr {$y0 + 0.6}]
            set cursor [expr {$y1 + 0.3}]
        } else {
            set cursor [expr {$y1 + 0.3}]
        }
    }

    # tracks, in order of first use
    set tx [expr {$right + 2.0}]
    puts [format "COLUMN %s %.1f to %.1f height %.1f" $name $x $tx $cursor]
    set order {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {$net ni $order} {
            lappend order $net
        }
    }
    set xs {}
    foreach net $order {
        set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.4}]
        dict set xs $net [list $tx [expr {$tx + $width}]]
        set tx [expr {$tx + $width + 0.6}]
    }
    set spans {}
    foreach pin $pins {
        lassign $pin net layer px y1 y2
        lassign [dict get $xs $net] t1 t2
        set yc [expr {($y1 + $y2) / 2.0}]
        set h [expr {max($y2 - $y1, 0.28)}]
        set v1 [expr {$yc - $h / 2.0}]
        set v2 [expr {$yc + $h / 2.0}]
        rect $layer $px $y1 [expr {$t2}] $y2
        switch $layer {
            metal1 { via via1 $t1 $v1 $t2 $v2 h; via via2 $t1 $v1 $t2 $v2 hv }
            metal2 { via via2 $t1 $v1 $t2 $v2 hv }
            metal4 { via via3 $t1 $v1 $t2 [expr {max($v2, $v1 + 0.32)}] hv }
        }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] s1 s2
            dict set spans $net [list [expr {min($s1, $v1)}] [expr {max($s2, $v2)}]]
        } else {
            dict set spans $net [list $v1 $v2]
        }
    }
    dict for {net span} $spans {
        lassign [dict get $xs $net] t1 t2
        lappend tracks($net) [list $t1 $t2 {*}$span]
        rect metal3 [expr {$t1 - 0.1}] [expr {[lindex $span 0] - 0.1}] [expr {$t2 + 0.1}] [expr {[lindex $span 1] + 0.1}]
    }
    return [list $tx $cursor]
}

# BUSES
# A net used by more than one column runs on a met4 bus in the band between the two tiers of columns,
# and each of its tracks rises or falls to it. Two risers that would touch stop the script.
proc bus_width {net} {
    global widths
    return [expr {[dict exists $widths $net] ? max([dict get $widths $net], 0.6) : 0.6}]
}

proc bus_gap {net} {
    return [expr {$net in {padp padn ap an vss vdd} ? 1.5 : 0.6}]
}

proc band_height {nets} {
    set h 0
    foreach net $nets {
        set h [expr {$h + [bus_width $net] + [bus_gap $net]}]
    }
    return $h
}

proc buses {y nets} {
    global tracks busy
    set risers {}
    foreach net $nets {
        set width [bus_width $net]
        set x1 1e9
        set x2 -1e9
        foreach t $tracks($net) {
            lassign $t t1 t2 s1 s2
            set r1 [expr {min($s1, $y)}]
            set r2 [expr {max($s2, $y + $width)}]
            foreach other $risers {
                lassign $other o1 o2 p1 p2 onet
                if {$onet ne $net && $t1 - 0.4 < $o2 && $t2 + 0.4 > $o1 && $r1 - 0.4 < $p2 && $r2 + 0.4 > $p1} {
                    error "riser of $net at $t1 meets riser of $onet"
                }
            }
            lappend risers [list $t1 $t2 $r1 $r2 $net]
            rect metal3 [expr {$t1 - 0.1}] $r1 [expr {$t2 + 0.1}] $r2
            via via3 $t1 $y $t2 [expr {$y + $width}] hv
            set x1 [expr {min($x1, $t1)}]
            set x2 [expr {max($x2, $t2)}]
        }
        rect metal4 [expr {$x1 - 0.2}] $y [expr {$x2 + 0.2}] [expr {$y + $width}]
        dict set busy $net [list $x1 $y $x2 [expr {$y + $width}]]
        set y [expr {$y + $width + [bus_gap $net]}]
    }
    return $y
}

# SET-UP
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag] { file delete $old }
load tx_driver -silent
drc off
snap internal
array set tracks {}
set busy {}
set widths {padp 1.0 padn 1.0 vdd 1.0 vss 1.0 tm0 0.6 tm1 0.6 tl 0.6 bm0 0.6 bm1 0.6 bl 0.6}

# COLUMNS IN A ROW
# Each column keeps its pad and Gm2 gate devices at the top, next to the bus band. The Gm2 gate delay
# and the lift come first, the bridge units and their slices next, and the CMFB at the far end.
set x 0
set top 0
foreach side {p n} {
    set g [dict get {p ap n an} $side]
    set devices {}
    set caps {}
    foreach bit {0 1 2} size {8.94 12.65 17.89} {
        lappend devices [list nfet xswg$side$bit 4 0.15 [expr {1 << $bit}] s$bit vss kg$side$bit]
        lappend caps [list mim xcg$side$bit $size $size $g kg$side$bit]
    }
    lassign [column delay$side $x 0 [list [list p vss $devices] [list none {} $caps]]] x height
    set top [expr {max($top, $height)}]
}

lassign [column codes $x 0 [list \
    [list n vdd [list \
        [list pfet xpinv0 1 0.15 1 s0 vdd sb0] \
        [list pfet xpinv1 1 0.15 1 s1 vdd sb1] \
        [list pfet xpinv2 1 0.15 1 s2 vdd sb2] \
        [list pfet xlip 12 1 16 vbp vdd ap] \
        [list pfet xlin 12 1 16 vbp vdd an]]] \
    [list p vss [list \
        [list nfet xninv0 0.5 0.15 1 s0 vss sb0] \
        [list nfet xninv1 0.5 0.15 1 s1 vss sb1] \
        [list nfet xninv2 0.5 0.15 1 s2 vss sb2] \
        [list res xlsp sky130_fd_pr__res_high_po_1p41 {l 4.0} padp ap] \
        [list res xlsn sky130_fd_pr__res_high_po_1p41 {l 4.0} padn an]]]]] x height
set top [expr {max($top, $height)}]

# The two MSB units sit either side of the LSB unit, so the three tails share one centroid.
foreach unit {m0 l m1} {
    set gp [dict get {m0 m0p m1 m1p l lp} $unit]
    set gn [dict get {m0 m0n m1 m1n l ln} $unit]
    set t [dict get {m0 tm0 m1 tm1 l tl} $unit]
    set b [dict get {m0 bm0 m1 bm1 l bl} $unit]
    lassign [column $unit $x 0 [list \
        [list n vdd [list \
            [list pfet xtf$unit 12 1 12 vbp vdd $t] \
            [list pfet xtc$unit 12 0.4 16 cmd vdd $t]]] \
        [list p vss [list \
            [list nfet xtb$unit 11.5 1 14 vbn vss $b] \
            [list nfet xg1np$unit 6 0.15 4 $gn $b padp] \
            [list nfet xg1nn$unit 6 0.15 4 $gp $b padn]]] \
        [list n $t [list \
            [list pfet xg1pp$unit 8 0.15 8 $gn $t padp] \
            [list pfet xg1pn$unit 8 0.15 8 $gp $t padn]]]]] x height
    set top [expr {max($top, $height)}]

    # gm2 slices of this unit, weights 1, 2 and 4
    foreach bit {0 1 2} {
        set m [expr {1 << $bit}]
        set s $unit$bit
        set wx [expr {$unit eq "l" ? 1.2 : 0.42}]
        set wu [expr {$unit eq "l" ? 5.4 : 2.52}]
        set resistors [list [list resrow xrg$s sky130_fd_pr__res_high_po_0p35 {l 2.88} $m ep$s en$s]]
        lassign [column $s $x 0 [list \
            [list n vdd [list \
                [list pfet xtu$s $wu 1 $m vbp vdd u$s] \
                [list pfet xsw4$s 6 0.15 $m sb$bit $t u$s]]] \
            [list p vss [concat [list \
                [list nfet xtsp$s 2.5 1 $m vbn vss dp$s] \
                [list nfet xtsn$s 2.5 1 $m vbn vss dn$s] \
                [list nfet xtxp$s $wx 1 $m vbn vss xp$s] \
                [list nfet xtxn$s $wx 1 $m vbn vss xn$s] \
                [list nfet xsw1p$s 3 0.15 $m sb$bit $b dp$s] \
                [list nfet xsw1n$s 3 0.15 $m sb$bit $b dn$s] \
                [list nfet xsw2p$s 3 0.15 $m s$bit ep$s dp$s] \
                [list nfet xsw2n$s 3 0.15 $m s$bit en$s dn$s] \
                [list nfet xsw3p$s 1 0.15 $m s$bit ep$s xp$s] \
                [list nfet xsw3n$s 1 0.15 $m s$bit en$s xn$s]] $resistors [list \
                [list nfet xg2p$s 4 0.15 $m an ep$s padp] \
                [list nfet xg2n$s 4 0.15 $m ap en$s padn]]]]]] x height
        set top [expr {max($top, $height)}]
    }
}

# CMFB
foreach side {p n} {
    lassign [column sense$side $x 0 [list \
        [list p vss [list \
            [list res xcf$side sky130_fd_pr__res_high_po_0p35 {l 39.23} pad$side cm]]] \
        [list none {} [list \
            [list mim xcf${side}c 7.07 7.07 pad$side cm]]]]] x height
    set top [expr {max($top, $height)}]
}
# The CMFB fingers keep 7 um or more, the model bin of the top tails and of the schematic's devices.
# Narrower fingers fall in another bin and moved the common mode 20 mV down.
lassign [column cmfb $x 0 [list \
    [list n vdd [list \
        [list pfet xcd 9.6 0.4 4 cmd vdd cmd] \
        [list pfet xcx 9.6 0.4 4 cmx vdd cmx]]] \
    [list p vss [list \
        [list nfet xct 8 1 6 vbn vss ct] \
        [list nfet xca 8 0.5 2 cmg ct cmx] \
        [list nfet xcb 8 0.5 2 cref ct cmd] \
        [list res xcrc sky130_fd_pr__res_generic_po {w 1 l 5.1} cmd crx] \
        [list link rcbrk 1 0.5 cm cmg]]]]] x height
set top [expr {max($top, $height)}]
lassign [column reference $x 0 [list \
    [list p vss [list \
        [list res xcrt sky130_fd_pr__res_high_po_0p35 {l 14.61} vdd cref] \
        [list res xcrb sky130_fd_pr__res_high_po_0p35 {l 24.2} cref vss]]]]] x height
set top [expr {max($top, $height)}]
lassign [column level $x 0 [list \
    [list p vss [list \
        [list res xcfu sky130_fd_pr__res_high_po_0p35 {l 59.33} vdd cm]]]]] x height
set top [expr {max($top, $height)}]
lassign [column lag $x 0 [list [list none {} [list \
    [list array xccc 27.39 27.39 8 2 crx vdd]]]]] x height
set top [expr {max($top, $height)}]

# BUS BAND
# The pads and the Gm2 gates lie between supply buses, so that padp, padn, ap and an couple to no
# signal of the other phase.
set ports {m0p m0n m1p m1n lp ln s0 s1 s2 padp padn vbn vbp vdd vss}
set inner {sb0 sb1 sb2 ap an tm0 tm1 tl bm0 bm1 bl cm cmd crx cref}
set order {vdd padp vss padn vbn ap vbp an cmd cm crx cref s0 s1 s2 sb0 sb1 sb2 m0p m0n m1p m1n lp ln tm0 tm1 tl bm0 bm1 bl}
set band [expr {$top + 3.0}]

# BUSES AND PORTS
buses $band $order
foreach net $ports {
    lassign [dict get $busy $net] x1 y1 x2 y2
    label_at $net metal4 [expr {$x1 + 0.5}] [expr {($y1 + $y2) / 2.0}]
}
foreach net $inner {
    lassign [dict get $busy $net] x1 y1 x2 y2
    label_at $net metal4 [expr {$x1 + 0.5}] [expr {($y1 + $y2) / 2.0}]
}
foreach net [array names tracks] {
    if {$net in $ports || $net in $inner} continue
    lassign [lindex $tracks($net) 0] t1 t2 s1 s2
    label_at $net metal3 [expr {($t1 + $t2) / 2.0}] [expr {($s1 + $s2) / 2.0}]
}

# OUTPUT
select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "tx_driver: %.1f x %.1f um" [expr {($bx2 - $bx1) / 200.0}] [expr {($by2 - $by1) / 200.0}]]
save tx_driver
gds write tx_driver.gds
quit -noprompt
