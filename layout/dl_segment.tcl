# ---------------------------------------------------------------------------
# dl_segment.tcl   drawn delay segment, Magic batch script
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#   layout/dl_segment.tcl   (run in the output folder, with SEGMENT_ROOT set to the project)

set root   $env(SEGMENT_ROOT)
set top    dl_segment

# ---------------------------------------------------------------- rules and pitches
# Every wire is 0.2 um on a 0.42 um pitch. Metal2 stubs leave each terminal vertically, Metal3
# tracks run along the channels, Metal4 columns join a net's tracks across channels and rows.
set wire   0.20
set pitch  0.42
set over   0.15                 ;# wire end past a via centre, covers the 0.045 um enclosure
set slot   1.03                 ;# one single-finger 0.13 um device

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {layer x y {size 0.20}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.20}} {
    set h [expr {$w / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hwire {layer y x1 x2 {w 0.20}} {
    set h [expr {$w / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc port_label {net layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
    port make
}

# ---------------------------------------------------------------- schematic
# Sizes and nets come from the schematic, so the drawing and LVS see one netlist. The entry
# stage's devices keep their own names, and its ports are the segment's nets of the same name.
proc read_schematic {path} {
    set text [read [set f [open $path]]]
    close $f
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        regsub {\$.*} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 3 || ![string match x* [lindex $words 0]]} { continue }
        set params [dict create]
        set nodes {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {$model eq "cparasitic" || $model eq "dl_entry"} { continue }
        set ::dev([lindex $words 0]) [list $model $nodes $params]
    }
}

proc um_value {text} {
    if {[regexp {^([0-9.eE+-]+)u$} $text -> v]} { return $v }
    if {[regexp {^([0-9.eE+-]+)n$} $text -> v]} { return [expr {$v / 1000.0}] }
    return [expr {$text * 1e6}]
}

# ---------------------------------------------------------------- devices
# A transistor is placed by its gate pad: an nmos has its gate contact on top and its
# source and drain stubs leave downwards, a pmos the mirror image. Each device's terminal
# positions are read once from the generated cell's labels.
proc shape {kind w l nf contact} {
    set key "$kind/$w/$l/$nf/$contact"
    if {[info exists ::shape($key)]} { return $::shape($key) }
    set name probe[array size ::shape]
    box 0um -200um 0um -200um
    if {$contact eq "top"} { set c {topc 1 botc 0} } else { set c {topc 0 botc 1} }
    lappend c viagate 0
    # a full-length gate contact on a long narrow device comes within the Metal1 spacing of its pads
    if {$l > 1.0} { lappend c polycov 50 }
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $nf {*}$c
    set def [instance list celldef $name]
    select cell $name
    delete
    load $def
    select top cell
    set bbox [box values]
    set pins {}
    foreach p {D S G} {
        findlabel $p
        lassign [box values] x y
        lappend pins $p [list $x $y]
    }
    load $::top
    set ::shape($key) [list $def $bbox $pins]
    return $::shape($key)
}

proc place_mos {name x ygate} {
    set kind [expr {[string match *nmos [lindex $::dev($name) 0]] ? "nmos" : "pmos"}]
    lassign [mos_of $name] def bbox pins
    lassign [dict get $pins G] gx gy
    set ox [expr {$x - $gx}]
    set oy [expr {$ygate - $gy}]
    lassign $bbox x1 y1
    box [grid [expr {$ox + $x1}]]um [grid [expr {$oy + $y1}]]um \
        [grid [expr {$ox + $x1}]]um [grid [expr {$oy + $y1}]]um
    getcell $def child ll
    identify $name
    foreach {p xy} $pins {
        lassign $xy px py
        set ::pin($name,$p) [list [expr {$ox + $px}] [expr {$oy + $py}]]
    }
    set ::kind($name) $kind

    # The gate leaves on Metal1 and climbs to Metal2 clear of the drain and source pads,
    # which sit closer than the Metal2 spacing to a gate pad on narrow devices.
    set side [expr {$kind eq "nmos" ? 1 : -1}]
    set yv [expr {$ygate + $side * 0.40}]
    rect metal1 [expr {$x - 0.13}] [expr {min($ygate, $yv + $side * 0.15)}] [expr {$x + 0.13}] [expr {max($ygate, $yv + $side * 0.15)}]
    via v1 $x $yv
    set ::pin($name,G) [list $x $yv]
}

# ---------------------------------------------------------------- rows
# A row holds an nmos line under a pmos line, with gate channel A between them, source and
# drain channel B under the nmos and channel C over the pmos. A substrate tap runs under
# channel B and a well tap over channel C. Slots are filled left to right, a pmos over an
# nmos that takes the same gate wherever the circuit has one.
proc mos_of {name} {
    lassign $::dev($name) model nodes params
    set kind [expr {[string match *nmos $model] ? "nmos" : "pmos"}]
    set nf [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
    set w [expr {[um_value [dict get $params w]] / $nf}]
    set l [um_value [dict get $params l]]
    set contact [expr {$kind eq "nmos" ? "top" : "bottom"}]
    return [shape $kind $w $l $nf $contact]
}

proc channel_of {name terminal} {
    if {$terminal eq "G"} { return A }
    return [expr {$::kind($name) eq "nmos" ? "B" : "C"}]
}

proc net_of {name terminal} {
    lassign $::dev($name) model nodes
    return [lindex $nodes [lsearch {D G S B} $terminal]]
}

proc row {name x0 y0 well slots tracks columns} {
    upvar #0 rows($name) r
    # slot positions and vertical extents, relative to the gate lines
    set x [expr {$x0 + 1.0}]
    set lowest 0.0 ; set ncentre 0.0 ; set highest 0.0 ; set pcentre 0.0
    set places {}
    foreach s $slots {
        set width 0.0
        foreach name $s {
            if {$name eq "-"} { continue }
            lassign [mos_of $name] def bbox pins
            lassign $bbox x1 y1 x2 y2
            lassign [dict get $pins G] gx gy
            lassign [dict get $pins D] dx dy
            lassign [dict get $pins S] sx sy
            set width [expr {max($width, abs($sx - $dx) + 0.52)}]
            if {[string match *nmos [lindex $::dev($name) 0]]} {
                set lowest  [expr {min($lowest, $y1 - $gy)}]
                set ncentre [expr {min($ncentre, $dy - $gy)}]
            } else {
                set highest [expr {max($highest, $y2 - $gy)}]
                set pcentre [expr {max($pcentre, $dy - $gy)}]
            }
        }
        set width [expr {max($width, $::slot)}]
        lappend places [expr {$x + $width / 2.0}] $s
        set x [expr {$x + $width}]
    }
    set x1 $x
    set nA [llength [dict get $tracks A]]
    set nB [llength [dict get $tracks B]]
    set nC [llength [dict get $tracks C]]

    # gate lines, channels and taps from the bottom up
    set btop  [expr {$ncentre - 0.30}]
    set bbot  [expr {$btop - ($nB - 1) * $::pitch}]
    set ptap  [expr {min($bbot - 0.45, $lowest - 0.60)}]
    set yn    [expr {$y0 - $ptap + 0.30}]
    set yp    [expr {$yn + 1.40 + ($nA - 1) * $::pitch}]
    set cbot  [expr {$yp + $pcentre + 0.30}]
    set ctop  [expr {$cbot + ($nC - 1) * $::pitch}]
    set ntap  [expr {max($ctop + 0.45, $yp + $highest + 0.60)}]
    set x1 [expr {$x1 + 0.5}]
    set r [dict create x0 $x0 x1 $x1 y0 $y0 yn $yn yp $yp top [expr {$ntap + 0.75}] well $well]
    set i 0
    foreach t [dict get $tracks B] { foreach net $t { dict set r track,B,$net [expr {$yn + $btop - $i * $::pitch}] } ; incr i }
    set i 0
    foreach t [dict get $tracks A] { foreach net $t { dict set r track,A,$net [expr {$yn + 0.70 + $i * $::pitch}] } ; incr i }
    set i 0
    foreach t [dict get $tracks C] { foreach net $t { dict set r track,C,$net [expr {$cbot + $i * $::pitch}] } ; incr i }

    # devices and their stubs
    foreach {xc s} $places {
        foreach name $s {
            if {$name eq "-"} { continue }
            set nmos [string match *nmos [lindex $::dev($name) 0]]
            place_mos $name $xc [expr {$nmos ? $yn : $yp}]
            set bulk [net_of $name B]
            if {$bulk ne ($nmos ? "vss" : $well)} { error "$name: bulk $bulk in a $well row" }
            foreach t {D G S} {
                set net [net_of $name $t]
                set ch [channel_of $name $t]
                if {![dict exists $r track,$ch,$net]} { error "$name $t: $net has no track in $name channel $ch" }
                set yt [dict get $r track,$ch,$net]
                lassign $::pin($name,$t) px py
                set dir [expr {$yt > $py ? 1 : -1}]
                set reach [expr {max($::over, 0.75 - abs($yt - $py))}]
                vwire metal2 $px [expr {$py - $dir * $::over}] [expr {$yt + $dir * $reach}]
                if {$t ne "G"} {
                    # narrow devices' contact pads are under the minimum Metal1 area
                    rect metal1 [expr {$px - 0.13}] [expr {min($py, $py + $dir * 0.45)}] [expr {$px + 0.13}] [expr {max($py, $py + $dir * 0.45)}]
                }
                via v2 $px $yt
                dict lappend r span,$ch,$net $px
            }
        }
    }

    # taps reach their supply tracks at the row's left end
    set xt [expr {$x0 + 0.40}]
    dict lappend r span,B,vss $xt
    dict lappend r span,C,$well $xt
    set yt [expr {$y0 + 0.30}]
    via v1 $xt $yt
    vwire metal2 $xt [expr {$yt - $::over}] [expr {[dict get $r track,B,vss] + $::over}]
    via v2 $xt [dict get $r track,B,vss]
    via v1 $xt $ntap
    vwire metal2 $xt [expr {$ntap + $::over}] [expr {[dict get $r track,C,$well] - $::over}]
    via v2 $xt [dict get $r track,C,$well]

    # columns: a Metal4 wire at a named terminal's x joins a net's tracks
    # (a column at a bare x reaches only the channel named in its third field, or all for -)
    foreach {net at terminal} $columns {
        set chans {A B C}
        if {[string is double -strict $at]} {
            set xc $at
            if {$terminal ne "-"} { set chans $terminal }
        } else {
            set xc [lindex $::pin($at,$terminal) 0]
        }
        dict lappend r column,$net [list $xc $chans]
        foreach ch $chans { if {[dict exists $r track,$ch,$net]} { dict lappend r span,$ch,$net $xc } }
    }

    # tracks
    foreach key [dict keys $r span,*] {
        lassign [split $key ,] - ch net
        draw_track $name [dict get $r track,$ch,$net] [dict get $r $key] $net
    }
    foreach key [dict keys $r column,*] {
        set net [lindex [split $key ,] 1]
        foreach column [dict get $r $key] {
            lassign $column xc chans
            foreach ch $chans {
                if {[dict exists $r track,$ch,$net]} {
                    lappend ::column($net,$xc) [dict get $r track,$ch,$net]
                }
            }
        }
    }

    # substrate tap, well and well tap
    set yt [expr {$y0 + 0.30}]
    rect psd $x0 [expr {$yt - 0.18}] $x1 [expr {$yt + 0.18}]
    rect psc [expr {$x0 + 0.2}] [expr {$yt - 0.08}] [expr {$x1 - 0.2}] [expr {$yt + 0.08}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$yt - 0.16}] [expr {$x1 - 0.1}] [expr {$yt + 0.16}]
    set yt $ntap
    set nw_bottom [expr {$yp - 0.10}]
    rect nwell [expr {$x0 - 0.35}] $nw_bottom [expr {$x1 + 0.35}] [expr {$yt + 0.45}]
    rect nsd $x0 [expr {$yt - 0.18}] $x1 [expr {$yt + 0.18}]
    rect nsc [expr {$x0 + 0.2}] [expr {$yt - 0.08}] [expr {$x1 - 0.2}] [expr {$yt + 0.08}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$yt - 0.16}] [expr {$x1 - 0.1}] [expr {$yt + 0.16}]
    dict set r ptap [expr {$y0 + 0.30}]
    dict set r ntap $yt
    return $r
}

# A net's run along its track covers every x it reaches and the minimum Metal3 area. Nets that
# share a track must keep the Metal3 spacing along it.
proc draw_track {row y xs net} {
    set xa [expr {[tcl::mathfunc::min {*}$xs] - $::over}]
    set xb [expr {max([tcl::mathfunc::max {*}$xs] + $::over, $xa + 0.75)}]
    foreach other [expr {[info exists ::onTrack($row,$y)] ? $::onTrack($row,$y) : {}}] {
        lassign $other oa ob onet
        if {$onet ne $net && $xa < $ob + 0.21 && $oa < $xb + 0.21} {
            error "$net and $onet share a track in $row at y $y"
        }
    }
    lappend ::onTrack($row,$y) [list $xa $xb $net]
    hwire metal3 $y $xa $xb
}

# Metal4 columns, drawn once every row has put its vias on them. Two columns of different
# nets must keep the Metal4 spacing wherever their heights overlap.
proc draw_columns {} {
    set drawn {}
    foreach key [lsort [array names ::column]] {
        lassign [split $key ,] net xc
        set ys [lsort -real -unique $::column($key)]
        set ends $ys
        if {[info exists ::reach($key)]} { lappend ends {*}$::reach($key) }
        if {[llength $ends] < 2} { continue }
        set y1 [expr {[tcl::mathfunc::min {*}$ends] - $::over}]
        set y2 [expr {[tcl::mathfunc::max {*}$ends] + $::over}]
        foreach other $drawn {
            lassign $other ox oy1 oy2 onet
            if {abs($ox - $xc) < 0.41 && $y1 < $oy2 + 0.21 && $oy1 < $y2 + 0.21} {
                error "columns of $net and $onet meet at x $xc"
            }
        }
        foreach y $ys { via v3 $xc $y }
        vwire metal4 $xc $y1 $y2
        lappend drawn [list $xc $y1 $y2 $net]
    }
}

# A via stack from Metal1 up to a given metal, with pads of the minimum area on the way
proc stack {x y top} {
    set layers {metal1 metal2 metal3 metal4 metal5}
    set vias {v1 v2 v3 v4}
    for {set i 0} {$i < [lsearch $layers $top]} {incr i} {
        via [lindex $vias $i] $x $y
        rect [lindex $layers [expr {$i + 1}]] [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# ---------------------------------------------------------------- register rows
# Both code registers share one plan: the clock gate, then one flip-flop a bit. A pmos and an
# nmos share a slot where they share a gate, so each transmission gate's devices pair across
# the two switches of a flip-flop.
proc register_row {name x0 y0 prefix bits extra} {
    if {$prefix eq "c"} {
        set g xcg ; lassign {inb inbb cgen cgenb cgg1 cgg2 cclk cclkb} I Ib N Nb G1 G2 K Kb
        set entry [list $I ${g}ip S]
    } else {
        set g xfg ; lassign {outb outbb fgen fgenb fgg1 fgg2 fclk fclkb} I Ib N Nb G1 G2 K Kb
        set entry [list $I ${g}lp S]
    }
    set slots [list [list ${g}ip ${g}in] [list ${g}lp -] [list - ${g}ln] [list ${g}ep ${g}en] \
                   [list ${g}kp ${g}kn] [list ${g}gp1 ${g}gn1] [list ${g}gp2 ${g}gn2] \
                   [list ${g}gp3 ${g}gn3] [list ${g}cp ${g}cn]]
    set columns [list $Ib ${g}in D  we ${g}ln D  $N ${g}kn D  $Nb ${g}en D \
                      $Kb ${g}gn1 D  $K ${g}cn D  rst_n ${g}gp3 S  {*}$entry {*}$extra]
    set tA [list $K $Kb rst_n $I $Ib $N $Nb]
    set tB [list vss $Ib we $N $Nb $Kb $G1 $G2 $K]
    set tC [list vdd $Ib we $N $Nb $Kb $K {}]
    for {set k 0} {$k < $bits} {incr k} {
        set b x$prefix$k
        lappend slots [list ${b}fp ${b}mn] [list ${b}mp ${b}fn] [list ${b}ap ${b}an] [list ${b}bp ${b}bn] \
                      [list ${b}sp -] [list - ${b}sn] [list ${b}op ${b}on] [list ${b}kp ${b}kn] [list ${b}rs -]
        if {$prefix eq "c"} {
            lassign [list c$k cm$k cm${k}x cmb$k cs$k q$k qn$k] D M X Mb S Q Qn
            lappend slots [list ${b}np ${b}nn]
            lappend columns $Qn ${b}nn D  $Q ${b}on D
        } else {
            lassign [list f$k fm$k fm${k}x fmb$k gn$k g$k ""] D M X Mb S Q Qn
        }
        lappend columns $D ${b}mn D  $M ${b}mn S  $X ${b}bn D  $Mb ${b}an D  $S ${b}sn S
        foreach i {3 4 5} net [list $M $Mb $S] { lset tA $i [concat [lindex $tA $i] $net] }
        if {$prefix eq "c"} {
            lset tA 6 [concat [lindex $tA 6] $Q]
        } else {
            lappend tA $Q
            lappend columns $Q ${b}on D
        }
        foreach i {1 2 3 4 5 6 7} net [list $D $M $X $Mb $S $Q $Qn] { lset tB $i [concat [lindex $tB $i] $net] }
        foreach i {1 2 3 4 5 6 7} net [list $D $M $X $Mb $S $Q $Qn] { lset tC $i [concat [lindex $tC $i] $net] }
    }
    return [row $name $x0 $y0 vdd $slots [dict create A $tA B $tB C $tC] $columns]
}

# ---------------------------------------------------------------- standard cell row
# The kit's cells sit on their own rails with a channel above them. Each input and output
# climbs from a point on its Metal1 pin to the channel on Metal2.
array set cellpins {
    sg13g2_nor4_1 {Y {2.55 2.69} A {0.48 1.68} B {0.96 1.60} C {1.565 1.595} D {2.05 1.68}}
    sg13g2_inv_1  {Y {0.97 2.00} A {0.4675 1.685}}
}

proc std_row {name x0 x1 y0 cells tracks columns} {
    set r [dict create y0 $y0 x0 $x0 x1 $x1]
    set yc [expr {$y0 + 0.30}]
    set i 0
    foreach t $tracks { foreach net $t { dict set r track,$net [expr {$yc + 4.60 + $i * $::pitch}] } ; incr i }
    dict set r top [expr {$yc + 4.60 + ($i - 1) * $::pitch + 0.60}]
    foreach {inst x} $cells {
        lassign $::dev($inst) model nodes
        box [grid $x]um [grid $yc]um [grid $x]um [grid $yc]um
        getcell $model child 0 0
        identify $inst
        set order [expr {$model eq "sg13g2_inv_1" ? {Y A} : {Y A B C D}}]
        foreach p $order net [lrange $nodes 0 [expr {[llength $order] - 1}]] {
            lassign [dict get $::cellpins($model) $p] px py
            set px [expr {$x + $px}]
            set py [expr {$yc + $py}]
            set yt [dict get $r track,$net]
            via v1 $px $py
            vwire metal2 $px [expr {$py - $::over}] [expr {$yt + $::over}]
            via v2 $px $yt
            dict lappend r span,$net $px
        }
    }
    foreach {net x -} $columns {
        dict lappend r span,$net $x
        lappend ::column($net,$x) [dict get $r track,$net]
    }
    foreach key [dict keys $r span,*] {
        set net [lindex [split $key ,] 1]
        draw_track $name [dict get $r track,$net] [dict get $r $key] $net
    }

    # rails and well run the row's length, the cells' own ties hold the substrate and well
    rect metal1 $x0 [expr {$yc - 0.22}] $x1 [expr {$yc + 0.22}]
    rect metal1 $x0 [expr {$yc + 3.56}] $x1 [expr {$yc + 4.00}]
    rect nwell $x0 [expr {$yc + 1.75}] $x1 [expr {$yc + 4.17}]
    foreach {net y column} [list vss $yc -0.6 vdd [expr {$yc + 3.78}] -1.2] {
        rect metal1 $column [expr {$y - 0.22}] $x0 [expr {$y + 0.22}]
        stack $column $y metal3
        lappend ::column($net,$column) $y
    }
    return $r
}

# ---------------------------------------------------------------- supply filter
# The 30 pF of gate capacitance: each 80 um device is drawn as two 40 um single fingers,
# whose substrate rings abut. Sources and drains strap to vss on Metal3 across the middle,
# the gates to vddf at both ends, and the straps run left to the supply columns.
proc filter {x0 ytop} {
    set x $x0
    set fingers {}
    for {set i 0} {$i < 6} {incr i} {
        lassign $::dev(xcf$i) model nodes params
        set nf [dict get $params ng]
        set w [expr {[um_value [dict get $params w]] / $nf}]
        set l [um_value [dict get $params l]]
        for {set j 0} {$j < $nf} {incr j} {
            set name xcf${i}_$j
            box 0um -300um 0um -300um
            magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf 1 topc 1 botc 1 guard 1
            set def [instance list celldef $name]
            select cell $name
            lassign [box values] bx1 by1 bx2 by2
            move e [grid [expr {$x - $bx1}]]um
            move n [grid [expr {$ytop - $by2}]]um
            select clear
            set xc [expr {$x + ($bx2 - $bx1) / 2.0}]
            set yc [expr {$ytop - ($by2 - $by1) / 2.0}]
            lappend fingers $xc
            set half [expr {($by2 - $by1) / 2.0}]
            set x [expr {$x + $bx2 - $bx1}]
        }
    }
    # pad positions of the generated finger, from its centre
    load $def
    select top cell
    set labels {}
    foreach p {D S G} { findlabel $p ; lappend labels {*}[lrange [box values] 0 1] }
    load $::top
    lassign $labels dx - sx - - gy
    foreach xc $fingers {
        via v2 [expr {$xc + $dx}] $yc
        via v2 [expr {$xc + $sx}] $yc
        via v2 $xc [expr {$yc + $gy}]
        via v2 $xc [expr {$yc - $gy}]
    }
    set xe [expr {[lindex $fingers end] + $sx + $::over}]
    hwire metal3 $yc -0.75 $xe
    hwire metal3 [expr {$yc + $gy}] -1.95 $xe
    hwire metal3 [expr {$yc - $gy}] -1.95 $xe
    lappend ::column(vss,-0.6) $yc
    lappend ::column(vddf,-1.8) [expr {$yc + $gy}] [expr {$yc - $gy}]
    # the rings meet the vss column on Metal1
    rect metal1 -0.75 [expr {$yc - 0.15}] [expr {$x0 + 0.20}] [expr {$yc + 0.15}]
    stack -0.6 $yc metal3
    return [expr {$ytop - 2.0 * $half}]
}

# The filter resistor is the kit's PCell (kit_rppd.gds, read-only): vdd at its bottom head,
# vddf at its top head
proc filter_resistor {x0 ytop} {
    # the cell's origin is the resistor body's lower left, its heads reach 0.43 um beyond
    set y0 [expr {$ytop - 3.33}]
    box [grid $x0]um [grid [expr {$y0 - 0.43}]]um [grid $x0]um [grid [expr {$y0 - 0.43}]]um
    getcell kit_rppd child ll
    identify xrf
    set yb [expr {$y0 - 0.2725}]
    set yt [expr {$y0 + 3.1725}]
    foreach {net column y} [list vdd -1.2 $yb vddf -1.8 $yt] {
        set x [expr {$x0 + 1.0}]
        via v1 $x $y
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        via v2 $x $y
        hwire metal3 $y [expr {$column - $::over}] [expr {$x + $::over}]
        lappend ::column($net,$column) $y
    }
    return [expr {$y0 - 0.61}]
}

# ---------------------------------------------------------------- fine capacitors
# Unit i sits over its own switch: four units a column above each group of four switches.
# One TopMetal1 sheet joins every top plate and drops to out beside the array.
proc fine_array {switches ybase outx outy} {
    for {set i 0} {$i < [llength $switches]} {incr i} {
        lappend xs([expr {$i / 4}]) [lindex $switches $i]
    }
    set xb -1e9 ; set ya 1e9 ; set yb -1e9
    for {set i 0} {$i < [llength $switches]} {incr i} {
        set xk [lindex $switches $i]
        set group [expr {$i / 4}]
        set xc [expr {([tcl::mathfunc::min {*}$xs($group)] + [tcl::mathfunc::max {*}$xs($group)]) / 2.0}]
        set yc [expr {$ybase + ($i % 4) * 6.0}]
        lassign $::dev(xk$i) model nodes params
        set size [um_value [dict get $params w]]
        box 0um -300um 0um -300um
        magic::gencell sg13g2::cap_cmim xk$i w $size l $size
        select cell xk$i
        lassign [box values] bx1 by1 bx2 by2
        move e [grid [expr {$xc - ($bx1 + $bx2) / 2.0}]]um
        move n [grid [expr {$yc - ($by1 + $by2) / 2.0}]]um
        select clear
        # bottom plate down to the switch's drain column, in the plate's margin below the dielectric
        set yv [expr {$yc - 2.65}]
        rect metal5 [expr {$xk - 0.3}] [expr {$yc - 3.0}] [expr {$xk + 0.3}] [expr {$yc - 2.1}]
        via v4 $xk $yv
        lappend ::reach(k$i,$xk) $yv
        set xb [expr {max($xb, $xc + 2.2)}]
        set ya [expr {min($ya, $yc - 2.2)}] ; set yb [expr {max($yb, $yc + 2.2)}]
    }
    rect metal6 [expr {$outx - 1.2}] $ya $xb [expr {max($yb, $outy + 1.0)}]
    rect metal5 [expr {$outx - 0.5}] [expr {$outy - 0.5}] [expr {$outx + 0.5}] [expr {$outy + 0.5}]
    via v5 $outx $outy 0.62
    via v4 $outx $outy
    lappend ::reach(out,$outx) $outy
}

# ---------------------------------------------------------------- drawing
drc off
snap internal
cellname rename (UNNAMED) $top
load $top
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
gds read kit_rppd.gds
load $top
read_schematic $root/analog/dl_segment.spice
read_schematic $root/analog/dl_entry.spice

# ---------------------------------------------------------------- line row
# Entry k sits just before cell k, so e_k stays short and t_k passes one entry to reach the
# next cell. The fine switches follow the last cell in groups of four, under their capacitors.
set slots {}
set columns {}
for {set k 7} {$k >= 0} {incr k -1} {
    lappend slots [list xpe${k}a xne${k}a] [list xpe${k}b xne${k}b]
    lappend slots [list xpr${k}a xnr${k}a] [list xpr${k}b xnr${k}b]
    if {$k > 0} { lappend slots [list xpt${k}a xnt${k}a] [list xpt${k}b xnt${k}b] }
    lappend columns e$k xne${k}a D  r$k xnr${k}a D  sel$k xne${k}b S
    if {$k > 0} { lappend columns t$k xnt${k}a D  vddf xpt${k}b S }
}
lappend slots {- -}
for {set i 0} {$i < 15} {incr i} {
    lappend slots [list - xs$i]
    if {$i % 4 == 3} { lappend slots {- -} }
    lappend columns k$i xs$i D
}
lappend columns out xnr0a D  in xne7b D  vss -0.6 -  vddf -1.8 -

set tracks [dict create \
    B { vss {ne7 ne6 ne5 ne4 ne3 ne2 ne1 ne0 k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14}
        {e7 e6 e5 e4 e3 e2 e1 e0} {nr7 nr6 nr5 nr4 nr3 nr2 nr1 nr0} {nt7 nt6 nt5 nt4 nt3 nt2 nt1}
        {r7 r6 r5 r4 r3 r2 r1} {t7 t6 t5 t4 t3 t2 t1 out} } \
    A { vddf in {sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 g0 g1 g2 g3}
        {e7 e6 e5 e4 e3 e2 e1 e0} {r7 r6 r5 r4 r3 r2 r1} {t7 t6 t5 t4 t3 t2 t1} } \
    C { vddf {e7 e6 e5 e4 e3 e2 e1 e0} {r7 r6 r5 r4 r3 r2 r1} {t7 t6 t5 t4 t3 t2 t1 out} } ]

# the switch gates drop from the fine register at the switches' source columns
set gates {g0 xs0 g1 xs1 g2 xs3 g3 xs7}
foreach {net at} $gates { lappend columns $net $at S }
set line [row line 0.0 0.0 vddf $slots $tracks $columns]

# ---------------------------------------------------------------- decoder row
# Decoder k stands under sel_k's column, the input inverter beside decoder 7 and the output
# inverter just right of out's column.
set cells {}
set selx {}
for {set k 7} {$k >= 0} {incr k -1} {
    set x [lindex $::pin(xne${k}b,S) 0]
    lappend cells xd$k [expr {$x - 2.55}]
    lappend selx sel$k $x -
}
lappend cells xinb [expr {[lindex $::pin(xne7b,S) 0] - 2.55 + 2.88}]
set outx [lindex $::pin(xnr0a,D) 0]
lappend cells xoutb [expr {$outx + 0.60}]
set inbx  [expr {[lindex $::pin(xpe7a,S) 0]}]
set outbx [expr {[lindex $::pin(xpe7b,S) 0]}]
set dtracks {{sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0} hold q2 qn2 q1 qn1 q0 qn0 {in out} inb outb}
set dy0 [expr {[dict get $line top] + 0.40}]

# ---------------------------------------------------------------- register rows
# They stand above the decoder row, whose height its track count sets.
set y [expr {$dy0 + 0.30 + 4.60 + ([llength $dtracks] - 1) * $pitch + 0.60 + 0.40}]
set coarse [register_row coarse 0.0 $y c 3 {vss -0.6 - vdd -1.2 -}]
set extra {vss -0.6 - vdd -1.2 -}
foreach {net at} $gates { lappend extra $net [lindex $::pin($at,S) 0] A }
set fine [register_row fine 0.0 [expr {[dict get $coarse top] + 0.40}] f 4 $extra]

set qx {}
for {set k 0} {$k < 3} {incr k} {
    lappend qx q$k [lindex $::pin(xc${k}on,D) 0] - qn$k [lindex $::pin(xc${k}nn,D) 0] -
}
set decoder [std_row decoder -0.3 [dict get $line x1] $dy0 $cells $dtracks \
    [list {*}$selx {*}$qx in [lindex $::pin(xne7b,D) 0] - out $outx - inb $inbx - outb $outbx -]]

# ---------------------------------------------------------------- filter and fine capacitors
set ybottom [filter 0.0 -0.60]
filter_resistor 0.5 [expr {$ybottom - 0.6}]
set switches {}
for {set i 0} {$i < 15} {incr i} { lappend switches [lindex $::pin(xs$i,D) 0] }
fine_array $switches 3.0 $outx [expr {[dict get $decoder top] - 0.3}]

draw_columns

# ---------------------------------------------------------------- ports
# Each port is labelled on its Metal4 column at the column's top, hold on its decoder track.
foreach net {in out c0 c1 c2 f0 f1 f2 f3 we rst_n vdd vss} {
    set key [lindex [lsort [array names ::column $net,*]] 0]
    set xc [lindex [split $key ,] 1]
    set ys $::column($key)
    if {[info exists ::reach($key)]} { lappend ys {*}$::reach($key) }
    port_label $net metal4 $xc [tcl::mathfunc::max {*}$ys]
}
port_label hold metal3 [lindex [dict get $decoder span,hold] 0] [dict get $decoder track,hold]

select top cell
gds write $top.gds
if {![info exists keep_open]} { quit -noprompt }
