# th_core: layout of the drawn core

# Sizes
# sampling capacitor unit (blocks/sampcap.spice)
set CS_UNIT 11.03
# CMFB capacitors (blocks/cmfb.spice)
set CC_UNIT 11.03
# top-plate switches to vcmi (blocks/th_core.spice)
set W_MCM 4.0
set L_MCM 0.15
# OTA (blocks/ota.spice): total w, l, fingers
set OTA {
    M0   {p 691.20 1.84 144}
    M1   {p 176.04 0.42 36}
    M4   {n 88.92 4.00 26}
    M6   {n 99.75 0.72 21}
    M8   {p 98.07 0.44 21}
    M10  {p 31.85 2.00 7}
    M10c {p 63.70 2.00 14}
}

drc off
units microns
snap internal
units microns

# Geometry helpers (um, snapped to the 5 nm grid)
proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [r5 [expr {min($x1,$x2)}]] [r5 [expr {min($y1,$y2)}]] \
        [r5 [expr {max($x1,$x2)}]] [r5 [expr {max($y1,$y2)}]]
    paint $layer
}
proc sq {layer x y hw {hh {}}} {
    if {$hh eq {}} { set hh $hw }
    rect $layer [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]
}
# vias: li-m1, m1-m2, m2-m3, m3-m4, m4-m5
proc vli {x y} { sq m1 $x $y 0.115 0.145; sq mcon $x $y 0.085 }
proc v1 {x y} { sq m1 $x $y 0.16; sq m2 $x $y 0.16; sq via1 $x $y 0.13 }
proc v2 {x y} { sq m2 $x $y 0.19; sq m3 $x $y 0.19; sq via2 $x $y 0.14 }
proc v3 {x y} { sq m3 $x $y 0.19; sq m4 $x $y 0.19; sq via3 $x $y 0.16 }
proc v4 {x y} { sq m4 $x $y 0.8; sq m5 $x $y 0.8; sq via4 $x $y 0.59 }
# wires: horizontal and vertical, w = width
proc hw {layer y x1 x2 {w 0.32}} { rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc vw {layer x y1 y2 {w 0.32}} { rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc label_at {name layer x y} {
    sq $layer $x $y 0.15
    box values [r5 [expr {$x-0.1}]] [r5 [expr {$y-0.1}]] [r5 [expr {$x+0.1}]] [r5 [expr {$y+0.1}]]
    label $name c $layer
}

# Kit generators, one cell definition per parameter set
array set GEN {}
proc gencell {type params} {
    global GEN
    set key "$type $params"
    if {[info exists GEN($key)]} { return $GEN($key) }
    set cur [cellname list self]
    box values 0 0 0 0
    set inst [magic::gencell_create $type sky130 $params]
    set def [instance list celldef $inst]
    select cell $inst
    delete
    select clear
    set GEN($key) $def
    return $def
}

# A MOSFET from the generator: gate contacts on top only, guard ring, ring
# height h (0 = the generator's). Placed with its ring centre at (x, y).
# Returns the geometry the wiring needs.
proc mos {kind w l nf x y {h 0}} {
    if {$kind eq "n"} {
        set type sky130_fd_pr__nfet_01v8; set g2pc 0.275; set yc -0.155
    } else {
        set type sky130_fd_pr__pfet_01v8; set g2pc 0.32; set yc -0.18
    }
    set params [list w $w l $l nf $nf guard 1 topc 1 botc 0 full_metal 1]
    set fh [expr {$w + $g2pc + 0.295}]
    if {$h > 0} { lappend params set_y_to_guard [expr {($h - $fh) / 2.0}] }
    set def [gencell $type $params]
    box values [r5 $x] [r5 $y] [r5 $x] [r5 $y]
    getcell $def child 0 0 parent [r5 $x] [r5 $y]
    set fb [cellname list property $def FIXED_BBOX]
    set he [expr {$l / 2.0}]
    if {$nf > 1 && $he < 0.0925} { set he 0.0925 }
    set dx [expr {2 * $he + 0.29}]
    set st {}
    for {set k 0} {$k <= $nf} {incr k} { lappend st [r5 [expr {$x + ($k - $nf / 2.0) * $dx}]] }
    set gt {}
    for {set k 0} {$k < $nf} {incr k} { lappend gt [r5 [expr {$x + ($k - ($nf - 1) / 2.0) * $dx}]] }
    set pw [expr {max($l - 0.04, 0.29) / 2.0}]
    return [dict create x $x y $y w $w l $l nf $nf dx $dx st $st gt $gt pw $pw \
        sy1 [r5 [expr {$y + $yc - $w / 2.0}]] sy2 [r5 [expr {$y + $yc + $w / 2.0}]] \
        gy [r5 [expr {$y + $yc + $w / 2.0 + $g2pc}]] \
        rx1 [expr {$x + [lindex $fb 0]}] ry1 [expr {$y + [lindex $fb 1]}] \
        rx2 [expr {$x + [lindex $fb 2]}] ry2 [expr {$y + [lindex $fb 3]}]]
}
# ring width for nf fingers of length l
proc ringw {l nf} {
    set he [expr {$l / 2.0}]
    if {$nf > 1 && $he < 0.0925} { set he 0.0925 }
    return [expr {$nf * (2 * $he + 0.29) + 1.14}]
}
proc ringh {kind w} {
    return [expr {$w + ($kind eq "n" ? 0.275 : 0.32) + 0.295 + 0.69}]
}
# stripe k of device d to an m2 track at y (m1 drop, via1)
proc sd {d k y} {
    set x [lindex [dict get $d st] $k]
    set y1 [dict get $d sy1]; set y2 [dict get $d sy2]
    if {$y < $y1 + 0.2} {
        vw m1 $x $y [expr {$y1 + 0.3}] 0.23
    } elseif {$y > $y2 - 0.2} {
        vw m1 $x [expr {$y2 - 0.3}] $y 0.23
    }
    v1 $x $y
}
# all gates of d joined on m1, up to an m2 track at y over gate i (default middle)
proc gate {d y {i -1}} {
    set gt [dict get $d gt]; set pw [dict get $d pw]; set gy [dict get $d gy]
    if {[llength $gt] > 1} {
        hw m1 $gy [expr {[lindex $gt 0] - $pw}] [expr {[lindex $gt end] + $pw}] 0.23
    }
    if {$i < 0} { set i [expr {[llength $gt] / 2}] }
    set x [lindex $gt $i]
    vw m1 $x $gy $y 0.23
    v1 $x $y
    return $x
}
# guard ring tap on its left (side l) or right (r) edge, m1 down (or up) to y
proc ringtap {d side y} {
    set x [dict get $d [expr {$side eq "l" ? "rx1" : "rx2"}]]
    set ry1 [dict get $d ry1]; set ry2 [dict get $d ry2]
    if {$y < $ry1} { set yc [expr {$ry1 + 0.5}] } else { set yc [expr {$ry2 - 0.5}] }
    sq mcon $x $yc 0.085 0.3
    vw m1 $x $yc $y 0.23
    sq m1 $x $yc 0.115 0.36
    v1 $x $y
}
# channel tracks: TR(net) = y; pins collected per net, painted by tracks_paint
proc pin {net x} { global PINX; lappend PINX($net) $x }
proc tracks_paint {nets} {
    global PINX TR
    foreach net $nets {
        if {![info exists PINX($net)]} continue
        set xs [lsort -real $PINX($net)]
        hw m2 $TR($net) [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
    }
}
# m3 vertical between two m2 tracks
proc join3 {x y1 y2} { vw m3 $x $y1 $y2 0.34; v2 $x $y1; v2 $x $y2 }

# MIM capacitor from the generator, placed with its cell origin at (x, y).
# Returns: capm centre (cx), half size, top-plate and bottom-plate geometry.
proc mim {s x y} {
    set def [gencell sky130_fd_pr__cap_mim_m3_1 [list w $s l $s]]
    getcell $def child 0 0 parent [r5 $x] [r5 $y]
    set h [expr {$s / 2.0}]
    return [dict create cx [r5 [expr {$x - 0.73}]] cy $y h $h \
        m3x1 [expr {$x - $h - 0.93}] m3x2 [expr {$x + $h + 0.93}] \
        m3y1 [expr {$y - $h - 0.2}] m3y2 [expr {$y + $h + 0.2}] \
        sx1 [expr {$x + $h + 0.43}] sx2 [expr {$x + $h + 0.91}]]
}


# bootsw (blocks/bootsw.spice), one cell per size.
# Row: boost capacitor, t-well PMOS, vdd-well PMOS, NMOS; gates up to the
# top channel, sources and drains down to the bottom channel. Cell origin at
# the lower left; BS(cell,net) gives the y of each exported track.
# a cell's channels: bottom and top track heights around a device row of
# height H; returns the row's centre
proc channels {bot top H} {
    global TR
    set yr [expr {0.6 + [llength $bot] * 0.5 + 0.6 + $H / 2.0}]
    set k 0
    foreach n $bot { set TR($n,b) [expr {$yr - $H / 2.0 - 0.6 - $k * 0.5}]; incr k }
    set k 0
    foreach n $top { set TR($n,t) [expr {$yr + $H / 2.0 + 0.6 + $k * 0.5}]; incr k }
    return $yr
}
# a cell's channel tracks, each painted in metal2 across the pins it joins
proc channel_stripes {bot top} {
    global PINX TR
    set nets {}
    foreach n $bot { lappend nets $n,b }
    foreach n $top { lappend nets $n,t }
    foreach n $nets {
        if {![info exists PINX($n)]} continue
        set xs [lsort -real $PINX($n)]
        hw m2 $TR($n) [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
    }
}
proc c01 {v} { return [expr {round($v * 100.0) / 100.0}] }
proc bootsw_cell {name wsw} {
    global PINX TR BS
    array unset PINX
    array unset TR
    set wi [c01 [expr {max(0.42, $wsw / 8.0)}]]
    set wh [c01 [expr {max(0.42, $wsw / 10.0)}]]
    set wc [c01 [expr {max(1.5, $wsw / 2.0)}]]
    set wch [c01 [expr {max(5.0, $wsw * 0.75)}]]
    set wpg [c01 [expr {max(0.84, $wsw * 0.075)}]]
    set wd [c01 [expr {max(1.0, $wsw / 10.0)}]]
    set wgp [c01 [expr {max(2.5, $wsw / 4.0)}]]
    set cbs [c01 [expr {sqrt(30.0 * max($wsw, 2) / 2.0) - 0.15}]]
    # kind name w l d s g, in row order; groups: t well, vdd well, substrate
    set tw [list [list p MCH $wch 0.15 t vdd g] [list p MPG $wpg 0.15 g t gp]]
    set pw [list [list p MGU $wh 0.15 gp vdd ph] [list p MGP $wgp 0.15 gd vdd dn] \
        [list p MDP 0.42 0.5 dn vdd ph] [list p MTP $wi 0.15 m bt phb]]
    set nw [list [list n MDN 0.42 0.15 dn vss ph] [list n MGD $wd 0.5 gd vss dn] \
        [list n MGC $wc 0.15 g gd vdd] [list n MGF $wh 0.15 gp bt g] \
        [list n MGK $wh 0.15 gp bt ph] [list n MBD 0.42 0.15 bt vss phb] \
        [list n MTN $wi 0.15 m bt ph] [list n MIN $wi 0.15 vin m g] [list n MSW $wsw 0.15 vin vout g]]
    set H 0
    foreach dv [concat $tw $pw $nw] {
        set H [expr {max($H, [ringh [lindex $dv 0] [lindex $dv 2]])}]
    }
    set H [expr {max($H, $cbs + 0.6)}]
    set H [expr {ceil($H * 100.0) / 100.0}]
    # channels
    set bot [list vss bt m gp gd dn g t vdd vin vout]
    set top [list g ph phb dn gp vdd]
    set yr [channels $bot $top $H]
    cellname create $name
    edit
    load $name
    # capacitor: top plate t, bottom plate bt
    set x [expr {0.4 + $cbs / 2.0 + 0.93}]
    set c [mim $cbs $x $yr]
    set xt [dict get $c cx]
    rect m4 [expr {$xt - 0.3}] [expr {$TR(t,b) - 0.19}] [expr {$xt + 0.3}] [expr {$yr - $cbs / 2.0 + 1.0}]
    v3 $xt $TR(t,b); v2 $xt $TR(t,b); sq m3 $xt $TR(t,b) 0.25; pin t,b $xt
    set xb [expr {$x + $cbs / 2.0 - 0.5}]
    rect m3 [expr {$xb - 0.25}] [expr {$TR(bt,b) - 0.19}] [expr {$xb + 0.25}] [expr {[dict get $c m3y1] + 0.1}]
    v2 $xb $TR(bt,b); pin bt,b $xb
    set x [expr {[dict get $c m3x2] + 1.0}]
    set gap [dict create t 2.2 vdd 1.8 n 0]
    foreach grp [list $tw $pw $nw] gname {t vdd n} {
        set first 1
        foreach dv $grp {
            lassign $dv kind dn w l d s g
            set rw [ringw $l 1]
            set m [mos $kind $w $l 1 [expr {$x + $rw / 2.0}] $yr $H]
            set x [expr {$x + $rw}]
            sd $m 0 $TR($d,b); pin $d,b [lindex [dict get $m st] 0]
            sd $m 1 $TR($s,b); pin $s,b [lindex [dict get $m st] 1]
            pin $g,t [gate $m $TR($g,t)]
            if {$first} {
                set bulk [expr {$gname eq "n" ? "vss" : $gname}]
                ringtap $m l $TR($bulk,b); pin $bulk,b [dict get $m rx1]
                set first 0
            }
        }
        set x [expr {$x + [dict get $gap $gname]}]
        if {$gname eq "vdd"} { set xj0 $x }
    }
    set W [expr {$x + 0.4}]
    # top-bottom joins over the NMOS group
    set xj [expr {$xj0 + 0.5}]
    foreach n {g gp dn vdd} {
        join3 $xj $TR($n,b) $TR($n,t); pin $n,b $xj; pin $n,t $xj
        set xj [expr {$xj + 0.8}]
    }
    # exported tracks run the full width
    foreach n [list ph phb vdd] { pin $n,t 0.2; pin $n,t [expr {$W - 0.2}] }
    foreach n [list vss vdd vin vout] { pin $n,b 0.2; pin $n,b [expr {$W - 0.2}] }
    channel_stripes $bot $top
    foreach n [array names TR] { set BS($name,$n) [r5 $TR($n)] }
    set BS($name,W) [r5 $W]
    set BS($name,H) [r5 [expr {$TR(vdd,t) + 0.6}]]
    set BS($name,yr) $yr
    set BS($name,cap) [list [dict get $c m3x1] [dict get $c m3x2]]
    set BS($name,join) [list $xj0 $xj]
    set BS($name,xd) 3.0
    set BS($name,xmin) [expr {$xj + 0.7}]
    return $name
}

# nswpair: the CMFB's two plain NMOS switches (blocks/cmfb.spice) on one
# refresh capacitor plate: MA between va and pl on gate g1, MB between pl and
# vc on gate g2. Rings abutted and tapped to vss; sources and drains down to
# the bottom tracks, gates up to the top ones. No metal3: columns may pass.
proc nswpair_cell {name w l} {
    global PINX TR BS
    array unset PINX
    array unset TR
    set H [expr {ceil([ringh n $w] * 100.0) / 100.0}]
    set bot {vss va pl vc}
    set top {g1 g2}
    set yr [channels $bot $top $H]
    cellname create $name
    edit
    load $name
    set x 0.6
    set first 1
    foreach {d s g} {va pl g1 pl vc g2} {
        set rw [ringw $l 1]
        set m [mos n $w $l 1 [expr {$x + $rw / 2.0}] $yr]
        set x [expr {$x + $rw}]
        sd $m 0 $TR($d,b); pin $d,b [lindex [dict get $m st] 0]
        sd $m 1 $TR($s,b); pin $s,b [lindex [dict get $m st] 1]
        pin $g,t [gate $m $TR($g,t)]
        if {$first} {
            ringtap $m l $TR(vss,b); pin vss,b [dict get $m rx1]
            set first 0
        }
    }
    # room for four columns down at a 1 um pitch
    set W [expr {max($x + 0.6, 5.4)}]
    foreach n [concat $bot $top] {
        set side [expr {[lsearch -exact $bot $n] >= 0 ? "b" : "t"}]
        pin $n,$side 0.2; pin $n,$side [expr {$W - 0.2}]
    }
    channel_stripes $bot $top
    foreach n [array names TR] { set BS($name,$n) [r5 $TR($n)] }
    set BS($name,W) [r5 $W]
    set BS($name,H) [r5 [expr {$TR(g2,t) + 0.6}]]
    set BS($name,yr) $yr
    set BS($name,xd) 1.0
    set BS($name,xmin) 0.7
    return $name
}

# Top-level wiring: m2 tracks (horizontal) and m3 columns (vertical). A column
# drops a via2 on every track of its own net that it crosses; columns of
# different nets closer than 0.8 um fail the build, as do columns over caps.
set TRK {}
set COLS {}
set KEEP {}
proc trk {net y x1 x2 {w 0.4}} {
    global TRK
    hw m2 $y $x1 $x2 $w
    lappend TRK [list $net [r5 $y] [expr {min($x1,$x2)}] [expr {max($x1,$x2)}]]
}
# channel track: painted at the end over the span its vias and pins need
proc ctrk {net y} {
    global TRK TX X0 XE
    set TX([llength $TRK]) {}
    lappend TRK [list $net [r5 $y] $X0 $XE]
}
proc ctrk_paint {} {
    global TRK TX
    set spans {}
    foreach i [array names TX] {
        if {[llength $TX($i)] == 0} continue
        set xs [lsort -real $TX($i)]
        lassign [lindex $TRK $i] net y
        set x1 [expr {[lindex $xs 0] - 0.3}]; set x2 [expr {[lindex $xs end] + 0.3}]
        foreach sp $spans {
            lassign $sp n2 y2 a2 b2
            if {$n2 ne $net && abs($y2 - $y) < 0.01 && $x1 < $b2 + 0.5 && $x2 > $a2 - 0.5} {
                error "channel tracks $net and $n2 meet at y $y"
            }
        }
        lappend spans [list $net $y $x1 $x2]
        hw m2 $y $x1 $x2 0.4
    }
}
# a channel: groups of nets, one y per group (a p/n pair shares its y, one
# net each side of the axis); sets arr(net) = y, returns the next free y
proc chan {arr y groups} {
    upvar $arr A
    foreach g $groups {
        foreach n $g { set A($n) $y; ctrk $n $y }
        set y [expr {$y + 0.7}]
    }
    return $y
}
# a pin on a channel track
proc cport {name y x} {
    global TRK TX
    set i 0
    foreach t $TRK {
        if {[lindex $t 0] eq $name && abs([lindex $t 1] - $y) < 0.01 && [info exists TX($i)]} {
            lappend TX($i) $x
        }
        incr i
    }
    label_at $name m2 $x $y
}
proc col {net x y1 y2 {w 0.34}} {
    global TRK COLS KEEP
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    foreach c $COLS {
        lassign $c n cx c1 c2
        if {$n ne $net && abs($cx - $x) < 0.8 && $c1 < $yb + 0.5 && $c2 > $ya - 0.5} {
            error "column $net at $x ($ya..$yb) meets column $n at $cx"
        }
    }
    foreach k $KEEP {
        lassign $k kx1 ky1 kx2 ky2 why
        if {$x > $kx1 - 0.6 && $x < $kx2 + 0.6 && $ya < $ky2 + 0.6 && $yb > $ky1 - 0.6} {
            error "column $net at $x ($ya..$yb) crosses $why"
        }
    }
    lappend COLS [list $net $x $ya $yb]
    vw m3 $x $ya $yb $w
    set n 0
    set i 0
    foreach t $TRK {
        lassign $t tn ty tx1 tx2
        if {$tn eq $net && $ty >= $ya - 0.01 && $ty <= $yb + 0.01 && $x >= $tx1 && $x <= $tx2} {
            v2 $x $ty; incr n
            global TX
            if {[info exists TX($i)]} { lappend TX($i) $x }
        }
        incr i
    }
    if {$n == 0} { error "column $net at $x meets no track" }
}
proc keepout {x1 y1 x2 y2 why} { global KEEP; lappend KEEP [list $x1 $y1 $x2 $y2 $why] }
proc port {name x y} { label_at $name m2 $x $y }

# A row of devices of one size: pieces {nf D S G} abutted by their guard
# rings, sources and drains on tracks over the diffusion (sdnets, bulk tap
# on net bulk), gates on tracks above. Tracks run from xa to xb.
proc mosrow {kind w l pieces x0 yb sdnets gnets bulk xa xb {gshort 0}} {
    set H [ringh $kind $w]
    set yr [expr {$yb + $H / 2.0}]
    set x $x0
    set ms {}
    foreach p $pieces {
        lassign $p nf d s g
        set rw [ringw $l $nf]
        lappend ms [list [mos $kind $w $l $nf [expr {$x + $rw / 2.0}] $yr] $d $s $g]
        set x [expr {$x + $rw}]
    }
    set m0 [lindex $ms 0 0]
    set sy1 [dict get $m0 sy1]; set sy2 [dict get $m0 sy2]
    set n [llength $sdnets]
    set pitch [expr {$n > 1 ? ($sy2 - $sy1 - 0.8) / ($n - 1) : 0}]
    set i 0
    foreach net $sdnets {
        set Y($net) [r5 [expr {$n > 1 ? $sy1 + 0.4 + $i * $pitch : ($sy1 + $sy2) / 2.0}]]
        incr i
    }
    set ry2 [dict get $m0 ry2]
    set i 0
    # a gate net of - leaves its slot empty
    foreach net $gnets {
        if {$net ne "-"} { set G($net) [r5 [expr {$ry2 + 0.6 + $i * 0.6}]] }
        incr i
    }
    foreach e $ms {
        lassign $e m d s g
        set k 0
        foreach xs [dict get $m st] {
            v1 $xs $Y([expr {$k % 2 ? $s : $d}])
            incr k
        }
        gate $m $G($g)
    }
    ringtap [lindex $ms 0 0] l $Y($bulk)
    ringtap [lindex $ms end 0] r $Y($bulk)
    foreach net $sdnets { trk $net $Y($net) $xa $xb }
    # gshort: gate tracks only over the row
    set rx1 [dict get $m0 rx1]; set rx2 [dict get [lindex $ms end 0] rx2]
    if {$gshort} { set ga [expr {$rx1 - 0.5}]; set gb [expr {$rx2 + 0.5}] } else { set ga $xa; set gb $xb }
    foreach net [array names G] { trk $net $G($net) $ga $gb 0.32 }
    return [dict create x1 $rx1 x2 $rx2 ga $ga gb $gb \
        ytop [expr {$G([lindex $gnets end]) + 0.4}] yr $yr sd [array get Y] g [array get G]]
}
proc rowwidth {l pieces} {
    set x 0
    foreach p $pieces { set x [expr {$x + [ringw $l [lindex $p 0]]}] }
    return $x
}

# OTA (blocks/ota.spice), rows from the bottom: M4, M6, M8, M10 (two rows),
# M0 (two rows), M1 with dummies in its own well on tail.
proc split2 {nf} { return [list [expr {$nf / 2}] [expr {$nf - $nf / 2}]] }
proc ota_draw {xc yb xa xb} {
    global OTA
    foreach {k v} $OTA { set D($k) $v }
    set rows {}
    # M4: ABBA
    lassign $D(M4) kind w l nf
    lassign [split2 $nf] h1 h2
    set fw [c01 [expr {$w / $nf}]]
    lappend rows [list n $fw $l [list [list $h1 foldp vss vbn] [list $h1 foldn vss vbn] \
        [list $h2 foldn vss vbn] [list $h2 foldp vss vbn]] {foldp vss foldn} {vbn} vss]
    lassign $D(M6) kind w l nf
    lassign [split2 $nf] h1 h2
    set fw [c01 [expr {$w / $nf}]]
    lappend rows [list n $fw $l [list [list $h1 outp foldp vbnc] [list $h1 outn foldn vbnc] \
        [list $h2 outn foldn vbnc] [list $h2 outp foldp vbnc]] {outp foldp vss foldn outn} {vbnc} vss]
    lassign $D(M8) kind w l nf
    lassign [split2 $nf] h1 h2
    set fw [c01 [expr {$w / $nf}]]
    lappend rows [list p $fw $l [list [list $h1 outp pcp vbpc] [list $h1 outn pcn vbpc] \
        [list $h2 outn pcn vbpc] [list $h2 outp pcp vbpc]] {outp pcp vdd pcn outn} {vbpc} vdd]
    lassign $D(M10) kind w l nf
    lassign $D(M10c) kc wc lc nfc
    lassign [split2 $nf] h1 h2
    lassign [split2 $nfc] c1 c2
    set fw [c01 [expr {$w / $nf}]]
    lappend rows [list p $fw $l [list [list $h1 pcp vdd vbcm] [list $c1 pcp vdd ctrlo] \
        [list $c1 pcn vdd ctrlo] [list $h1 pcn vdd vbcm]] {pcp vdd pcn} {vbcm ctrlo} vdd]
    lappend rows [list p $fw $l [list [list $h2 pcn vdd vbcm] [list $c2 pcn vdd ctrlo] \
        [list $c2 pcp vdd ctrlo] [list $h2 pcp vdd vbcm]] {pcp vdd pcn} {vbcm ctrlo} vdd]
    lassign $D(M0) kind w l nf
    lassign [split2 $nf] h1 h2
    set fw [c01 [expr {$w / $nf}]]
    lappend rows [list p $fw $l [list [list $h1 tail vdd vbp]] {tail vdd} {vbp} vdd]
    lappend rows [list p $fw $l [list [list $h2 tail vdd vbp]] {tail vdd} {vbp} vdd]
    lassign $D(M1) kind w l nf
    lassign [split2 $nf] h1 h2
    lassign [split2 $nf] q1 q2
    set fw [c01 [expr {$w / $nf}]]
    lappend rows [list p $fw $l [list [list 2 tail tail tail] [list $q1 foldn tail xon] \
        [list $q1 foldp tail xop] [list $q2 foldp tail xop] [list $q2 foldn tail xon] \
        [list 2 tail tail tail]] {foldn tail foldp} {xop xon - tail} tail 1]
    set y $yb
    set out {}
    set i 0
    foreach r $rows {
        lassign $r kind w l pieces sdn gn bulk gs
        if {$gs eq ""} { set gs 0 }
        set rw [rowwidth $l $pieces]
        # the M1 well keeps 1.3 um from the other wells
        if {$i == 7} { set y [expr {$y + 1.0}] }
        set d [mosrow $kind $w $l $pieces [expr {$xc - $rw / 2.0}] $y $sdn $gn $bulk $xa $xb $gs]
        lappend out $d
        set y [expr {[dict get $d ytop] + 1.0}]
        incr i
    }
    return [list $out $y]
}
proc reg {net y x1 x2} { global TRK; lappend TRK [list $net [r5 $y] $x1 $x2] }
# a column over every track of net that crosses x between ya and yb
proc colspan {net x ya yb} {
    global TRK
    set lo 1e9; set hi -1e9
    foreach t $TRK {
        lassign $t tn ty tx1 tx2
        if {$tn eq $net && $ty >= $ya - 0.01 && $ty <= $yb + 0.01 && $x >= $tx1 && $x <= $tx2} {
            set lo [expr {min($lo, $ty)}]; set hi [expr {max($hi, $ty)}]
        }
    }
    if {$lo > $hi} { error "colspan $net at $x: no track" }
    col $net $x $lo $hi
}
# via stack from an m2 track up to m5 at (x, y)
proc stack25 {x y} { v2 $x $y; v3 $x $y; sq m3 $x $y 0.25; v4 $x $y }

# Sampling capacitor array (blocks/sampcap.spice): 2 x 4 units in common
# centroid, P1 N1 N2 P2 / N3 P3 P4 N4, in a ring of dummy units on vss.
# Top plates joined on metal5 rows, bottom plates on metal2 lines in the
# gaps below each row. Origin (x0, y0) at the ring's lower left.
proc sampcap_draw {x0 y0} {
    global CS_UNIT SC
    set s $CS_UNIT
    set h [expr {$s / 2.0}]
    set hx [expr {$h + 0.93}]; set hy [expr {$h + 0.2}]
    set px [expr {2 * $hx + 1.6}]; set py [expr {2 * $hy + 4.6}]
    set map {{D D D D D D} {D N3 P3 P4 N4 D} {D P1 N1 N2 P2 D} {D D D D D D}}
    for {set j 0} {$j < 4} {incr j} {
        for {set i 0} {$i < 6} {incr i} {
            set X($i,$j) [expr {$x0 + $hx + $i * $px}]
            set Y($i,$j) [expr {$y0 + $hy + $j * $py}]
            set c [mim $s $X($i,$j) $Y($i,$j)]
            set u [string index [lindex $map $j $i] 0]
            set U($i,$j) $u
            if {$u eq "D"} {
                # dummy: top plate to its own bottom plate
                rect m4 [expr {$X($i,$j) + 3.5}] [expr {$Y($i,$j) - 1}] [expr {$X($i,$j) + $h + 0.9}] [expr {$Y($i,$j) + 1}]
            }
        }
    }
    set xl [expr {$x0 - 3.2}]
    set xr [expr {$x0 + 6 * $px - 1.6 + 3.2}]
    # dummy ring joined on metal4
    for {set i 0} {$i < 5} {incr i} {
        foreach j {0 3} {
            rect m4 [expr {$X($i,$j) + $h}] [expr {$Y($i,$j) - 1}] [expr {$X([expr {$i+1}],$j) - $h}] [expr {$Y($i,$j) + 1}]
        }
    }
    for {set j 0} {$j < 3} {incr j} {
        foreach i {0 5} {
            rect m4 [expr {$X($i,$j) - 3}] [expr {$Y($i,$j) + $h - 1}] [expr {$X($i,$j) - 1}] [expr {$Y($i,[expr {$j+1}]) - $h + 1}]
        }
    }
    # active units: top plates on metal5 rows, bottom plates down to metal2
    foreach j {1 2} {
        set yp [expr {$Y(0,$j) + 2.4}]; set yn [expr {$Y(0,$j) - 2.4}]
        set ya [expr {$Y(0,$j) - $hy - 1.85}]; set yan [expr {$Y(0,$j) - $hy - 2.75}]
        set pxs {}; set nxs {}
        for {set i 1} {$i < 5} {incr i} {
            set cx [expr {$X($i,$j) - 0.73}]
            set bx [expr {$X($i,$j) + $h + 0.67}]
            if {$U($i,$j) eq "P"} {
                v4 $cx $yp; lappend pxs $cx
                vw m4 $bx [expr {$ya - 0.19}] [expr {$Y($i,$j) - $h}] 0.48; v3 $bx $ya; v2 $bx $ya; sq m3 $bx $ya 0.25; lappend pax $bx
            } else {
                v4 $cx $yn; lappend nxs $cx
                vw m4 $bx [expr {$yan - 0.19}] [expr {$Y($i,$j) - $h}] 0.48; v3 $bx $yan; v2 $bx $yan; sq m3 $bx $yan 0.25; lappend nax $bx
            }
        }
        hw m5 $yp $xl [expr {[lindex [lsort -real $pxs] end] + 0.8}] 1.6
        hw m5 $yn [expr {[lindex [lsort -real $nxs] 0] - 0.8}] $xr 1.6
        set SC(xp,$j) $yp; set SC(xn,$j) $yn
        trk ap $ya [expr {$x0 - 1.8}] [expr {[lindex [lsort -real $pax] end] + 0.3}]
        trk an $yan [expr {[lindex [lsort -real $nax] 0] - 0.3}] [expr {$xr - 1.4}]
        unset pax nax
    }
    set SC(xl) $xl; set SC(xr) $xr
    set SC(xap) [expr {$x0 - 1.5}]; set SC(xan) [expr {$xr - 1.7}]
    set SC(top) [expr {$y0 + 4 * $py - 4.6}]
    set SC(right) [expr {$x0 + 6 * $px - 1.6}]
    set SC(d0) [list $X(0,3) $Y(0,3) $h]
    set SC(row0) $Y(0,0)
    keepout [expr {$x0 - 0.8}] [expr {$y0 - 0.8}] [expr {$SC(right) + 0.8}] [expr {$SC(top) + 0.8}] "the sampling array"
}

# CMFB capacitors (blocks/cmfb.spice) in one row, CRPB CCP CRP CRN CCN CRNB:
# each pair has its centroid at the row's centre. Top plates leave on metal4 tabs,
# bottom plates through the generator's metal4 strip; both up to the channel.
proc cmfbcap_draw {xs units y0 ytop} {
    global CC_UNIT
    set s $CC_UNIT
    set h [expr {$s / 2.0}]
    set hx [expr {$h + 0.93}]; set hy [expr {$h + 0.2}]
    set i 0
    foreach u $units {
        lassign $u nt nb
        set X [lindex $xs $i]; set Yc [expr {$y0 + $hy}]
        mim $s $X $Yc
        set cx [expr {$X - 0.73}]
        set yt [expr {$Yc + $hy + 1.8}]
        rect m4 [expr {$cx - 3.3}] [expr {$Yc + $h - 1}] [expr {$cx - 2.7}] [expr {$yt + 0.19}]
        v3 [expr {$cx - 3.0}] $yt; sq m3 [expr {$cx - 3.0}] $yt 0.25
        col $nt [expr {$cx - 3.0}] $yt [lindex [colrange $nt [expr {$cx - 3.0}] $ytop] 1]
        set xb [expr {$X + $h + 0.67}]
        vw m4 $xb [expr {$Yc + $h}] [expr {$yt + 0.19}] 0.48
        v3 $xb $yt; sq m3 $xb $yt 0.25
        col $nb $xb $yt [lindex [colrange $nb $xb $ytop] 1]
        incr i
    }
    keepout [expr {[lindex $xs 0] - $hx - 0.8}] [expr {$y0 - 0.8}] [expr {[lindex $xs end] + $hx + 0.8}] [expr {$y0 + 2 * $hy + 0.8}] "the CMFB capacitors"
    return [expr {[lindex $xs end] + $hx}]
}
# lowest and highest track of net crossing x at or below ytop
proc colrange {net x ytop} {
    global TRK
    set lo 1e9; set hi -1e9
    foreach t $TRK {
        lassign $t tn ty tx1 tx2
        if {$tn eq $net && $ty <= $ytop + 0.01 && $x >= $tx1 && $x <= $tx2} {
            set lo [expr {min($lo, $ty)}]; set hi [expr {max($hi, $ty)}]
        }
    }
    if {$lo > $hi} { error "no $net track at $x" }
    return [list $lo $hi]
}

# Row of switch cells: each entry {instance cell {bottomport net ...}
# {topport net ...}} at x, bottom y. Registers the exported tracks under
# their nets and marks a bootsw cell's capacitor and joins.
proc bsrow {entries x y gap} {
    global BS
    set out {}
    foreach e $entries {
        lassign $e inst cell nets tnets
        box values [r5 $x] [r5 $y] [r5 $x] [r5 $y]
        getcell $cell child 0 0 parent [r5 $x] [r5 $y]
        set W $BS($cell,W)
        foreach {p n} $nets { reg $n [expr {$y + $BS($cell,$p,b)}] $x [expr {$x + $W}] }
        foreach {p n} $tnets { reg $n [expr {$y + $BS($cell,$p,t)}] $x [expr {$x + $W}] }
        if {[info exists BS($cell,cap)]} {
            lassign $BS($cell,cap) c1 c2
            keepout [expr {$x + $c1}] [expr {$y + 0.5}] [expr {$x + $c2}] [expr {$y + $BS($cell,H) - 0.5}] "$inst's capacitor"
            lassign $BS($cell,join) j1 j2
            keepout [expr {$x + $j1}] $y [expr {$x + $j2}] [expr {$y + $BS($cell,H)}] "$inst's joins"
        }
        lappend out [list $inst $cell $x $y $nets $tnets]
        set x [expr {$x + $W + $gap}]
    }
    return $out
}

# Sizes of the cells
bootsw_cell bootsw12 12
bootsw_cell bootsw10 10
bootsw_cell bootsw1 1
nswpair_cell nswpair 1 0.15

cellname create th_core
load th_core
select top cell

set XPW 1.0
set XPV 2.6
set X0 0.4
set XE 700.0

# Row A' (12 cells, the widest row) sets the axis XC; every row is centred on
# it, p left, n right. XS24 holds XS2 and XS4, XS68 holds XS6 and XS8.
set GAPA 4.0
set rowa {XS1P bootsw1 XS3P bootsw10 XS5P bootsw1 XS7P bootsw10 XS24P nswpair XS68P nswpair
    XS68N nswpair XS24N nswpair XS7N bootsw10 XS5N bootsw1 XS3N bootsw10 XS1N bootsw1}
set wA [expr {-$GAPA}]
foreach {i c} $rowa { set wA [expr {$wA + $BS($c,W) + $GAPA}] }
set XA0 9.0
set XC [r5 [expr {$XA0 + $wA / 2.0}]]
proc mir {x} { global XC; return [expr {2.0 * $XC - $x}] }

# OTA at the bottom
set XOC $XC
lassign [ota_draw $XOC 1.0 [expr {$XC - 121.0}] [expr {$XC + 121.0}]] orows yOT
# OTA columns: per net, left and right of the rows
set ocols {vss 5 vdd 6 tail 7 foldp 8 foldn 9 outp 10 outn 11 pcp 12 pcn 13 vbp 14 vbcm 15 ctrlo 16}
foreach {n x} $ocols {
    colspan $n [expr {$XOC - 80 + $x}] 0 $yOT
    colspan $n [expr {$XOC + 80 - $x}] 0 $yOT
}
foreach {n dx} {tail -2 vdd -1 tail 2 vdd 1 pcp -5 pcn 5} { colspan $n [expr {$XOC + $dx}] 0 $yOT }

set y [expr {$yOT + 0.6}]
set y [expr {$y + 1.0}]
set yB0 [expr {$y + 0.8}]

# Row B: sampling array on the axis, top-plate switches beside it, CMFB capacitors
set hxu [expr {$CS_UNIT / 2.0 + 0.93}]
set AX0 [expr {$XC - (6 * (2 * $hxu + 1.6) - 1.6) / 2.0}]
sampcap_draw $AX0 $yB0
set ytopB $SC(top)
# channel between row B and row A'
set y [expr {$ytopB + 2.4}]
set y [chan CA $y {vss {outp outn} vdd {ap an} vcmo vbcm {rop ron} {rcp rcn} {ropb ronb} {rcpb rcnb} ctrl ctrlo}]
set yAp0 [expr {$y + 0.3}]

# Top-plate switches to vcmi: xp's left of the array, xn's its mirror image
set yM [expr {$SC(row0) - 2.0}]
set xml [expr {$AX0 - 10.0}]
set ml [mos n $W_MCM $L_MCM 1 $xml $yM]
set mr [mos n $W_MCM $L_MCM 1 [mir $xml] $yM]
set sy1 [dict get $ml sy1]
foreach {n k} {x 0 vcmi 1 vss 2} { set YM($n) [r5 [expr {$sy1 + 0.45 + $k * 1.03}]] }
v1 [lindex [dict get $ml st] 1] $YM(x); v1 [lindex [dict get $ml st] 0] $YM(vcmi)
v1 [lindex [dict get $mr st] 0] $YM(x); v1 [lindex [dict get $mr st] 1] $YM(vcmi)
set yg [expr {[dict get $ml ry2] + 0.6}]
gate $ml $yg; gate $mr $yg
ringtap $ml l $YM(vss); ringtap $mr r $YM(vss)
set xmr [expr {[dict get $mr rx2] + 0.6}]
trk xp $YM(x) [expr {[lindex [dict get $ml st] 1] - 0.3}] [expr {$SC(xl) + 0.5}]
trk xn $YM(x) [expr {$SC(xr) - 0.5}] [expr {[lindex [dict get $mr st] 0] + 0.3}]
trk vcmi $YM(vcmi) $X0 $xmr
trk vss $YM(vss) $X0 $xmr
trk p1e $yg $X0 $xmr 0.32
# top plates: metal5 columns at the array's sides, down to the switch tracks
vw m5 $SC(xl) $YM(x) [expr {$SC(xp,2) + 0.8}] 1.6
stack25 $SC(xl) $YM(x)
vw m5 $SC(xr) $YM(x) [expr {$SC(xp,2) + 0.8}] 1.6
stack25 $SC(xr) $YM(x)
# bottom plates up to the channel
colspan ap $SC(xap) 0 $CA(ap)
colspan an $SC(xan) 0 $CA(an)
# dummy ring to vss: metal4 up from the top-left dummy
lassign $SC(d0) dx dy dh
rect m4 [expr {$dx - 3}] [expr {$dy + $dh - 1}] [expr {$dx - 2.4}] [expr {$CA(vss) + 0.19}]
v3 [expr {$dx - 2.7}] $CA(vss); v2 [expr {$dx - 2.7}] $CA(vss); sq m3 [expr {$dx - 2.7}] $CA(vss) 0.25

# OTA up to channel B/A': outputs and biases in mirrored pairs
foreach {n dx} {outp -60.0 outn 60.0 vbcm -58.0 ctrlo 58.0} { colspan $n [expr {$XC + $dx}] 0 $CA($n) }
# OTA supplies up to the channel's supply tracks, both sides
foreach {n dx} {vss -78.0 vdd -77.0 vss 78.0 vdd 77.0} { colspan $n [expr {$XC + $dx}] 0 $CA($n) }

# Row A': the CMFB switches, one row
set ents {}
foreach {inst cell} $rowa {
    set b [string range $inst 2 end-1]; set s [string index $inst end]
    set o [expr {$s eq "P" ? "outp" : "outn"}]
    set r [string tolower $s]
    switch $b {
        1 { lappend ents [list $inst $cell "vin vcmo vout ro$r vdd vdd vss vss" {ph p1 phb p1b}] }
        3 { lappend ents [list $inst $cell "vin $o vout ro$r vdd vdd vss vss" {ph p2 phb p2b}] }
        5 { lappend ents [list $inst $cell "vin vcmo vout ro${r}b vdd vdd vss vss" {ph p2 phb p2b}] }
        7 { lappend ents [list $inst $cell "vin $o vout ro${r}b vdd vdd vss vss" {ph p1 phb p1b}] }
        24 { lappend ents [list $inst $cell "va vbcm pl rc$r vc ctrl vss vss" {g1 p1 g2 p2}] }
        68 { lappend ents [list $inst $cell "va vbcm pl rc${r}b vc ctrl vss vss" {g1 p2 g2 p1}] }
    }
}
set ra [bsrow $ents $XA0 $yAp0 $GAPA]
# CMFB capacitors in row B, three under the left parts of cells 0 to 2 of
# row A' (clear of its columns), three mirrored
set cxs {}
foreach k {0 1 2} { lappend cxs [expr {[lindex $ra $k 2] + 10.0}] }
foreach k {2 1 0} { lappend cxs [mir [expr {[lindex $ra $k 2] + 10.0}]] }
set cxe [cmfbcap_draw $cxs {{rcpb ropb} {ctrl outp} {rcp rop} {rcn ron} {ctrl outn} {rcnb ronb}} \
    [expr {$SC(top) - 16.0}] $CA(ctrlo)]
set hAp 0
foreach c $ra { set hAp [expr {max($hAp, $BS([lindex $c 1],H))}] }
# channel between row A' and row A
set y [expr {$yAp0 + $hAp + 0.8}]
set y [chan CC $y {p1 p1b p2 p2b vss {outp outn} vdd {ap an}}]
set yA0 [expr {$y + 0.3}]
# Row A: input, flip and reset switches
set wB [expr {5 * $BS(bootsw12,W) + 4 * 3.0}]
set rb [bsrow [list \
    [list XSIP bootsw12 {vin vinp vout ap vdd vdd vss vss} {ph p1 phb p1b}] \
    [list XSFP bootsw12 {vin outp vout ap vdd vdd vss vss} {ph p2 phb p2b}] \
    [list XSR bootsw12 {vin outp vout outn vdd vdd vss vss} {ph p1 phb p1b}] \
    [list XSFN bootsw12 {vin outn vout an vdd vdd vss vss} {ph p2 phb p2b}] \
    [list XSIN bootsw12 {vin vinn vout an vdd vdd vss vss} {ph p1 phb p1b}]] [expr {$XC - $wB / 2.0}] $yA0 3.0]
set y [expr {$yA0 + $BS(bootsw12,H) + 0.8}]
set y [chan CT $y {p1 p1b p2 p2b}]
set yTop [expr {$y + 0.3}]


# switch rows: clocks and gates up to the channel above, signals and supplies down.
# XSR, on the axis: outp over its left part (past the capacitor), outn just
# right of its joins
foreach row [list $ra $rb] up [list CC CT] dn [list CA CC] {
    foreach c $row {
        lassign $c inst cell x y nets tnets
        set xr [expr {$x + $BS($cell,W)}]
        set xt [expr {$xr - 1.0}]
        foreach {p n} $tnets {
            col $n $xt [expr {$y + $BS($cell,$p,t)}] [set ${up}($n)]
            set xt [expr {$xt - 1.0}]
        }
        set xd [expr {$xr - $BS($cell,xd)}]
        set xmin [expr {$x + $BS($cell,xmin)}]
        foreach {p n} $nets {
            set yp [expr {$y + $BS($cell,$p,b)}]
            if {$n eq "vinp" || $n eq "vinn"} {
                label_at $n m2 [expr {$x + 16.0}] $yp
                continue
            }
            if {$inst eq "XSR" && ($n eq "outp" || $n eq "outn")} {
                if {$n eq "outp"} {
                    set xs [expr {$x + [lindex $BS($cell,cap) 1] + 0.7}]
                    set xsmax [expr {$x + [lindex $BS($cell,join) 0] - 0.7}]
                } else {
                    set xs $xmin; set xsmax [expr {$xr - 3.0}]
                }
                while {[catch {col $n $xs [set ${dn}($n)] $yp}]} {
                    set xs [expr {$xs + 0.5}]
                    if {$xs > $xsmax} { error "no room for $inst's $p column" }
                }
                continue
            }
            while {[catch {col $n $xd [set ${dn}($n)] $yp}]} {
                set xd [expr {$xd - 0.5}]
                if {$xd < $xmin} { error "no room for $inst's $p column" }
            }
            set xd [expr {$xd - 1.0}]
        }
    }
}
# through row A': channel B/A' up to channel A'/A, in the gaps, mirrored
foreach {n k} {ap 2 outp 1} {
    set c [lindex $ra $k]
    set xg [expr {[lindex $c 2] - $GAPA / 2.0}]
    col $n $xg $CA($n) $CC($n)
    col [string map {p n} $n] [mir $xg] $CA($n) $CC($n)
}
# clock buses: top channel to channel A'/A, left of row A'
set xk 4.2
foreach n {p1 p1b p2 p2b} { col $n $xk $CC($n) $CT($n); set xk [expr {$xk + 1.0}] }
# supplies: wide columns at the left edge
colspan vss $XPW 0 $yTop
colspan vdd $XPV 0 $yTop

# pins
set xq [expr {$X0 + 3.9}]
foreach n {p1 p1b p2 p2b} { cport $n $CT($n) [expr {$xq + 5.0}] }
cport outp $CC(outp) [expr {$XC - 50.0}]
cport outn $CC(outn) [mir [expr {$XC - 50.0}]]
cport vbcm $CA(vbcm) [expr {$XC - 57.0}]
cport vcmo $CA(vcmo) $XC
cport ctrl $CA(ctrl) [expr {$XC + 56.8}]
cport ctrlo $CA(ctrlo) [expr {$XC + 59.0}]
label_at vcmi m2 [expr {$X0 + 0.3}] $YM(vcmi)
label_at p1e m2 [expr {$X0 + 0.3}] $yg
label_at vss m2 [expr {$X0 + 0.3}] $YM(vss)
# loop-break pairs: x on its switch track, xo at the near end of the OTA's gate track
set orow1 [lindex $orows 7]
array set G [dict get $orow1 g]
label_at xp m2 [expr {[lindex [dict get $ml st] 1] + 0.5}] $YM(x)
label_at xn m2 [expr {[lindex [dict get $mr st] 0] - 0.5}] $YM(x)
label_at xop m2 [expr {[dict get $orow1 ga] + 0.3}] $G(xop)
label_at xon m2 [expr {[dict get $orow1 gb] - 0.3}] $G(xon)
array set S [dict get [lindex $orows 0] sd]
label_at foldp m2 [expr {$XC - 120.7}] $S(foldp)
label_at foldn m2 [expr {$XC - 120.7}] $S(foldn)
foreach {r n} {0 vbn 1 vbnc 2 vbpc 5 vbp} {
    array set G [dict get [lindex $orows $r] g]
    label_at $n m2 [expr {$XC - 120.7}] $G($n)
}
array set S [dict get [lindex $orows 2] sd]
label_at vdd m2 [expr {$XC - 120.7}] $S(vdd)

ctrk_paint
select top cell
set bb [box values]
puts "th_core: [lindex $bb 0] [lindex $bb 1] [lindex $bb 2] [lindex $bb 3]"
set out [file normalize build/layout/th_core.gds]
gds write $out
puts "wrote $out"
quit -noprompt
