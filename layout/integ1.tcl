# First integrator layout

# Lengths are in um, and x = 0 is the mirror axis of the two halves.

drc off
crashbackups stop
locking disable
set out build/layout/integ1.gds
file mkdir [file dirname $out]
cellname delete integ1
load integ1
box values 0 0 0 0

# Drawing primitives

# Round to the 5 nm grid.
proc snap {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw a horizontal or vertical wire of the given width, ends included.
proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# lower metal, upper metal, cut box, lower pad, upper pad
array set viaspec {
    via1 {metal1 metal2 0.2 0.3 0.3}
    via2 {metal2 metal3 0.2 0.3 0.3}
    via3 {metal3 metal4 0.2 0.3 0.3}
    via4 {metal4 metal5 0.2 0.3 0.3}
    via5 {metal5 metal6 0.62 0.8 1.7}
    via6 {metal6 metal7 1.9 2.1 2.1}
}

# Draw a via with both metal pads.
proc via {kind x y} {
    global viaspec
    lassign $viaspec($kind) lower upper cut padlow padhigh
    set a [expr {$padlow / 2.0}]
    set b [expr {$padhigh / 2.0}]
    set c [expr {$cut / 2.0}]
    rect $lower [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
    rect $upper [expr {$x - $b}] [expr {$y - $b}] [expr {$x + $b}] [expr {$y + $b}]
    rect $kind [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# Draw a stack of vias between two metals.
proc stack {from to x y} {
    set names {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    set i [lsearch $names $from]
    set j [lsearch $names $to]
    for {set k [expr {min($i, $j) + 1}]} {$k <= max($i, $j)} {incr k} {
        via via$k $x $y
    }
    # intermediate pads big enough for the minimum area
    for {set k [expr {min($i, $j) + 1}]} {$k < max($i, $j)} {incr k} {
        set layer [lindex $names $k]
        if {$layer in {metal2 metal3 metal4}} { rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    }
}

# Label a net on the metal under x y.
proc tag {text layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $text c $layer
}

# Devices from the kit's generators

# The generator centres a device's diffusion 0.095 below its origin, so the
# device is placed by its origin and its columns follow from the sizes.
proc mos {name type w l nf x base {joined 1}} {
    global dev
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf guard 0 \
        topc 1 botc 0 conn_gates $joined viagate 0 full_metal 1]
    set pitch [expr {$l + 0.38}]
    set ox [expr {$x + [mos_width $type $l $nf] / 2.0}]
    set oy [expr {$base + $w / 2.0 + 0.095}]
    box values [snap $ox] [snap $oy] [snap $ox] [snap $oy]
    getcell $cell child 0 0
    identify $name
    set left [expr {$ox - ($nf * $pitch + 0.3) / 2.0 + 0.15}]
    set dev($name,type) $type
    set dev($name,bot) $base
    set dev($name,top) [expr {$base + $w}]
    set dev($name,cols) {}
    set dev($name,fingers) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend dev($name,cols) [expr {$left + $i * $pitch}]
        if {$i < $nf} { lappend dev($name,fingers) [expr {$left + ($i + 0.5) * $pitch}] }
    }
}

# Give the outer width of a device, well included.
proc mos_width {type l nf} {
    expr {($type eq "pmos" ? 0.62 : 0.0) + 0.3 + $nf * ($l + 0.38)}
}

# A square cap_cmim centred on x y. The kit's generator limits w to 2 to 30 um
# for its dialog, so the limits are set to the DRC deck's (MIM.a, MIM.g).
proc cap {name w x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w wmin 1.14 lmin 1.14 wmax 75 lmax 75]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0
    identify $name
}

# Terminals of a lone cap_cmim, brought down to metal4: the top plate through
# a TopMetal1 tab on the right, the bottom plate through a Metal5 tab on the
# left. Returns {xtop ytop xbot ybot}.
proc cap_terms {w x y} {
    set p [expr {$w / 2.0 + 0.6}]
    rect metal6 [expr {$x + $w / 2.0 - 1.0}] [expr {$y - 0.85}] [expr {$x + $p + 2.7}] [expr {$y + 0.85}]
    set xt [expr {$x + $p + 1.8}]
    via via5 $xt $y
    rect metal5 [expr {$xt - 0.4}] [expr {$y - 1.4}] [expr {$xt + 0.4}] [expr {$y + 0.4}]
    via via4 $xt [expr {$y - 1.2}]
    set xb [expr {$x - $p - 1.0}]
    rect metal5 [expr {$x - $p - 1.5}] [expr {$y - 0.5}] [expr {$x - $p + 0.1}] [expr {$y + 0.5}]
    via via4 $xb $y
    list $xt [expr {$y - 1.2}] $xb $y
}

# Pins, channels, tracks and spines

set pins {}
set spines {}
set tracklist {}

# Assign track heights to the lanes of a channel, top lane first. Nets that
# share a lane must not overlap along it.
proc channel {chan ytop lanes} {
    global track
    set k 0
    foreach lane $lanes {
        foreach net $lane { set track($chan,$net) [expr {$ytop - $k * 0.6}] }
        incr k
    }
    expr {$ytop - ($k - 1) * 0.6}
}

# Stretch a track to reach x.
proc widen {chan net x} {
    global span
    if {![info exists span($chan,$net)]} {
        set span($chan,$net) [list $x $x]
    } else {
        lassign $span($chan,$net) a b
        set span($chan,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
}

# Take source or drain columns down to a track.
proc sd {name cols net chan} {
    global dev pins
    foreach i $cols {
        set x [lindex $dev($name,cols) $i]
        rect metal1 [expr {$x - 0.15}] [expr {$dev($name,bot) - 0.15}] [expr {$x + 0.15}] [expr {$dev($name,bot) + 0.1}]
        lappend pins [list $chan $net [lindex $dev($name,cols) $i] [expr {$dev($name,bot) + 0.2}]]
    }
}

# Tie columns to the row's tap strip.
proc tie {name cols} {
    global dev
    foreach i $cols {
        set x [lindex $dev($name,cols) $i]
        rect metal1 [expr {$x - 0.15}] $dev($name,tap) [expr {$x + 0.15}] [expr {$dev($name,bot) + 0.15}]
        rect metal2 [expr {$x - 0.1}] [expr {$dev($name,tap) + 0.1}] [expr {$x + 0.1}] [expr {$dev($name,bot) + 0.15}]
    }
}

# Take a gate up to a track, from the middle finger or from the fingers given.
proc gate {name net chan {fingers {}}} {
    global dev pins
    if {$fingers eq {}} { set fingers [expr {[llength $dev($name,fingers)] / 2}] }
    set top $dev($name,top)
    foreach i $fingers {
        set x [lindex $dev($name,fingers) $i]
        vwire metal1 $x [expr {$top + 0.25}] [expr {$top + 0.75}] 0.2
        via via1 $x [expr {$top + 0.75}]
        lappend pins [list $chan $net $x [expr {$top + 0.75}]]
    }
}

# Take any metal2 point to a track.
proc pin {chan net x y} {
    global pins
    lappend pins [list $chan $net $x $y]
}

# Join the tracks of a net in several channels with a metal4 spine at x.
proc spine {net x chans {ends {}} {width 0.3}} {
    global track spines
    set ys $ends
    foreach chan $chans {
        if {![info exists track($chan,$net)]} { error "spine $net: no track in $chan" }
        set y $track($chan,$net)
        widen $chan $net $x
        via via3 $x $y
        lappend ys $y
    }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    vwire metal4 $x $lo $hi $width
    lappend spines [list $net $x $lo $hi $width]
}

# Draw the metal2 stubs from every pin to its track.
proc route {} {
    global pins track
    foreach p $pins {
        lassign $p chan net x y
        if {![info exists track($chan,$net)]} { error "pin $net at $x: no track in $chan" }
        set yt $track($chan,$net)
        set y2 [expr {$yt + ($yt > $y ? 0.45 : -0.45)}]
        if {abs($y - $yt) > 0.45} { set y2 $yt }
        vwire metal2 $x $y $y2 0.2
        via via2 $x $yt
        widen $chan $net $x
    }
}

# Draw every track over its span.
proc tracks {} {
    global span track tracklist
    foreach key [array names span] {
        lassign [split $key ,] chan net
        lassign $span($key) a b
        set y $track($key)
        hwire metal3 $y [expr {$a - 0.1}] [expr {$b + 0.1}] 0.3
        lappend tracklist [list $net $y [expr {$a - 0.25}] [expr {$b + 0.25}] $chan]
    }
}

# Every pair of tracks or spines of different nets must keep the metal spacing.
proc check_overlaps {} {
    global tracklist spines
    set found 0
    set sorted [lsort -real -index 1 $tracklist]
    set n [llength $sorted]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $sorted $i] net y a b chan
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $sorted $j] net2 y2 a2 b2 chan2
            if {$y2 - $y >= 0.51} break
            if {$net ne $net2 && $a < $b2 && $a2 < $b} {
                puts "CLASH metal3 $net ($chan) and $net2 ($chan2) at y $y"
                incr found
            }
        }
    }
    set n [llength $spines]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $spines $i] net x lo hi w
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $spines $j] net2 x2 lo2 hi2 w2
            if {$net ne $net2 && abs($x - $x2) < ($w + $w2) / 2.0 + 0.25 && $lo < $hi2 + 0.5 && $lo2 < $hi + 0.5} {
                puts "CLASH metal4 $net and $net2 at x $x"
                incr found
            }
        }
    }
    if {$found} { error "$found wiring clashes" }
}

# Rows of transistors
#
# A row hangs below ytop: its gate channel, the devices, a tap strip and its
# source and drain channel. Gates leave upwards and sources and drains downwards,
# each on its own metal2 column, to a metal3 track.

proc row {name type well ytop toplanes botlanes devices} {
    global dev rowinfo
    set ygate [channel $name.t [expr {$ytop - 0.45}] $toplanes]
    set maxw 0
    foreach d $devices { set maxw [expr {max($maxw, [lindex $d 1])}] }
    set base [expr {$ygate - 1.7 - $maxw}]
    set xmin 1e9
    set xmax -1e9
    foreach d $devices {
        lassign $d dname w l nf x joined
        if {$joined eq ""} { set joined 1 }
        mos $dname $type $w $l $nf $x $base $joined
        set dev($dname,tap) [expr {$base - 0.9}]
        set xmin [expr {min($xmin, $x)}]
        set xmax [expr {max($xmax, $x + [mos_width $type $l $nf])}]
    }
    set ytap [expr {$base - 0.9}]
    if {$type eq "nmos"} {
        rect psd [expr {$xmin - 0.3}] [expr {$ytap - 0.3}] [expr {$xmax + 0.3}] [expr {$ytap + 0.3}]
        rect psc [expr {$xmin - 0.2}] [expr {$ytap - 0.15}] [expr {$xmax + 0.2}] [expr {$ytap + 0.15}]
    } else {
        rect nwell [expr {$xmin - 0.6}] [expr {$ytap - 0.65}] [expr {$xmax + 0.6}] [expr {$base + $maxw + 0.31}]
        rect nsd [expr {$xmin - 0.3}] [expr {$ytap - 0.3}] [expr {$xmax + 0.3}] [expr {$ytap + 0.3}]
        rect nsc [expr {$xmin - 0.2}] [expr {$ytap - 0.15}] [expr {$xmax + 0.2}] [expr {$ytap + 0.15}]
    }
    rect metal1 [expr {$xmin - 0.3}] [expr {$ytap - 0.2}] [expr {$xmax + 0.3}] [expr {$ytap + 0.2}]
    set ybot [channel $name.b [expr {$ytap - 0.75}] $botlanes]
    set rowinfo($name) [list $xmin $xmax $ytap $well $type]
    expr {$ybot - 0.45}
}

# Give the height of a row before it is drawn.
proc row_height {toplanes botlanes maxw} {
    expr {0.45 + ([llength $toplanes] - 1) * 0.6 + 1.7 + $maxw + 0.9 + 0.75 + ([llength $botlanes] - 1) * 0.6 + 0.45}
}

# Connect a row's tap strip to a metal4 spine at x.
proc strip_to {name x} {
    global rowinfo
    lassign $rowinfo($name) xmin xmax ytap
    hwire metal1 $ytap [expr {min($x, $xmin)}] [expr {max($x, $xmax)}] 0.4
    stack metal1 metal4 $x $ytap
    return $ytap
}

# Devices of one side from x outwards, leftwards for the p side and mirrored for
# the n side. Each spec is {pname nname w l nf ?joined? ?slot?}; a device is
# centred in a slot wider than itself.
proc pairs {type x gap specs} {
    set devices {}
    foreach spec $specs {
        lassign $spec pname nname w l nf joined slot
        set width [mos_width $type $l $nf]
        if {$slot eq ""} { set slot $width }
        set inner [expr {$x + ($slot - $width) / 2.0}]
        lappend devices [list $pname $w $l $nf [expr {-$inner - $width}] $joined]
        lappend devices [list $nname $w $l $nf $inner $joined]
        set x [expr {$x + $slot + $gap}]
    }
    return $devices
}

# Sizes
#
# MOS entries are {total width, length, fingers} as in the netlists, capacitors
# are the side of a square cap_cmim, resistors {width, length}.

array set ota {
    tail {168 2 28}     inpair {48 1 8}    src {84 2 14}      pcas {40.6 1 14}
    ncas {9.8 0.5 14}   sink {33.6 3 14}   cmsink {33.6 3 14}
    bamp {3 0.5 1}      bcas {0.7 0.5 1}   bpcas {2.9 1 1}    bsrc {6 2 1}
    rtv {0.5 0.13 1}    rtc {0.5 0.13 1}   rbvn {0.5 0.13 1}  rbvp {1 0.13 1}
    rbon {0.5 0.13 1}   rbop {1 0.13 1}
    sense 11.49         refresh 14.08
}

array set sw {
    in_n {4 0.13 1}     in_p {8 0.13 1}    ref_p {16 0.13 1}  ref_n {8 0.13 1}
    top_c {4 0.13 1}    top_s {8 0.13 1}   rs {1 0.13 1}
    ro_n {4 0.13 1}     ro_p {8 0.13 1}    ri_n {0.5 0.13 1}  ri_p {1 0.13 1}
    join_n {8 0.13 1}   join_p {16 0.13 1}
}

array set logic {
    r1 {2 0.13 1}   r2 {2 0.13 1}   r3 {0.5 0.13 1}  r4 {0.5 0.13 1}  r5 {1 0.13 1}  r6 {0.5 0.13 1}
    t1 {6 2 1}      t2 {1 0.13 1}   t3 {1 0.13 1}    t4 {0.3 1 1}     t5 {0.3 1 1}
    t6 {2 0.13 1}   t7 {1 0.13 1}   t8 {2 0.13 1}    t9 {1 0.13 1}    delay 5.76
    h1 {6 2 1}      h2 {1 0.13 1}   h3 {1 0.13 1}    h4 {0.3 1 1}     h5 {0.3 1 1}
    h6 {1 0.13 1}   h7 {0.5 0.13 1} h8 {1 0.13 1}    h9 {0.5 0.13 1}  hold 6.8
    s1 {1 0.13 1}   s2 {1 0.13 1}   s3 {1 0.13 1}    s4 {1 0.13 1}    s5 {4 0.13 1}  s6 {2 0.13 1}
    ap0 {1 0.13 1}  ap1 {1 0.13 1}  ap2 {1 0.13 1}
    an0 {1 0.13 1}  an1 {1 0.13 1}  an2 {1 0.13 1}   an3 {2.4 3 1}    an4 {1 0.13 1}
    bp0 {2 0.13 1}  bp1 {2 0.13 1}  bp2 {2 0.13 1}   bp3 {6 2 1}      bp4 {2 0.13 1}
    bn0 {0.5 0.13 1} bn1 {0.5 0.13 1} bn2 {0.5 0.13 1}
}

array set trimsize {
    gate_n {0.3 0.13 1}  gate_p {0.3 0.13 1}  inv_n {0.3 0.13 1}  inv_p {0.6 0.13 1}
    plate_n {0.3 0.13 1} plate_p {0.6 0.13 1} unit 1.6
}

set array_unit 18.2
set ladder_r {1 38}
array set decap {vcmo 51.6 vcmi 36.5 vt5 25.8 vt7 25.8}

# Finger width, length and fingers of a size entry.
proc finger {size} {
    lassign $size w l nf
    list [expr {$w / $nf}] $l $nf
}

# Even (0) or odd (1) columns of a device with nf fingers.
proc columns {nf parity} {
    set found {}
    for {set i $parity} {$i <= $nf} {incr i 2} { lappend found $i }
    return $found
}

# Common-centroid order of n drains shared by two fingers each: A B B A A B B A ...
proc abba {n} {
    set order {}
    for {set i 0} {$i < $n} {incr i} { lappend order [expr {$i % 4 == 0 || $i % 4 == 3 ? "A" : "B"}] }
    return $order
}

# The mirror image of a drain order, with the two halves exchanged.
proc mirror_order {half} {
    set full $half
    foreach k [lreverse $half] { lappend full [string map {P N N P} $k] }
    return $full
}

# ota1
#
# Rows from the summing nodes down: input pair, tail and top sources, PMOS
# cascodes, NMOS cascodes, fixed sinks, CMFB sinks, CMFB switches. The p half
# (sump, foldp, outp) is on the left.

proc draw_ota {y} {
    global ota dev

    # input pair in its own well on the tail
    lassign [finger $ota(inpair)] w l nf
    set nf2 [expr {2 * $nf}]
    set width [mos_width pmos $l $nf2]
    set y [row o1 pmos tail $y {{sump} {sumn}} {{foldp} {foldn} {tail}} \
        [list [list inpair $w $l $nf2 [expr {-$width / 2.0}] 0]]]
    set k 0
    foreach side [abba $nf] {
        set drain [expr {2 * $k + 1}]
        sd inpair $drain [expr {$side eq "A" ? "foldn" : "foldp"}] o1.b
        gate inpair [expr {$side eq "A" ? "sumn" : "sump"}] o1.t [list [expr {2 * $k}] [expr {2 * $k + 1}]]
        incr k
    }
    tie inpair [columns $nf2 0]
    lassign $::rowinfo(o1) xmin xmax ytap
    hwire metal1 $ytap [expr {$xmax + 0.3}] [expr {$xmax + 1.2}] 0.4
    pin o1.b tail [expr {$xmax + 1.0}] $ytap
    via via1 [expr {$xmax + 1.0}] $ytap

    # tail and both top sources share one diffusion on vdd
    lassign [finger $ota(tail)] w l nft
    lassign [finger $ota(src)] ws ls nfs
    if {$w != $ws || $l != $ls || $nft != 2 * $nfs || $nft != 28} {
        error "the tail and source order is written for 28 + 2 x 14 equal fingers"
    }
    set order [mirror_order {T N P T T P N T N P T T P T}]
    set nf [expr {$nft + 2 * $nfs}]
    set width [mos_width pmos $l $nf]
    set y [row o2 pmos vdd $y {{vbp}} {{tail} {otp} {otn}} \
        [list [list tailsrc $w $l $nf [expr {-$width / 2.0}] 1]]]
    set k 0
    foreach kind $order {
        sd tailsrc [expr {2 * $k + 1}] [dict get {T tail P otp N otn} $kind] o2.b
        incr k
    }
    tie tailsrc [columns $nf 0]
    gate tailsrc vbp o2.t

    # PMOS cascodes, boost PMOS and the output reset pair
    lassign [finger $ota(pcas)] w l nf
    lassign [finger $ota(bpcas)] wc lc nfc
    lassign [finger $ota(bsrc)] wr lr nfr
    lassign [finger $::sw(ro_p)] wo lo nfo
    lassign [finger $::sw(ri_p)] wi li nfi
    set wmid [mos_width pmos $lo $nfo]
    set winv [mos_width pmos $li $nfi]
    set devices [pairs pmos [expr {$wmid / 2.0 + $winv + 2.0}] 1.0 [list \
        [list pcasp pcasn $w $l $nf] [list bpcasp bpcasn $wc $lc $nfc] [list bsrcp bsrcn $wr $lr $nfr]]]
    lappend devices [list mro2 $wo $lo $nfo [expr {-$wmid / 2.0}] 1]
    lappend devices [list mri2 $wi $li $nfi [expr {$wmid / 2.0 + 1.0}] 1]
    set y [row o3 pmos vdd $y {{vcp} {vbp} {rstb} {rst}} \
        {{otp} {otn} {outp} {outn} {boostp_top boostn_top} {boostp boostn} {rstb}} $devices]
    foreach side {p n} {
        set ends [expr {$side eq "p" ? {0 1} : {1 0}}]
        set even [columns $nf 0]
        set odd [columns $nf 1]
        sd pcas$side $even ot$side o3.b
        sd pcas$side $odd out$side o3.b
        gate pcas$side vcp o3.t
        sd bpcas$side [lindex $ends 0] boost${side}_top o3.b
        sd bpcas$side [lindex $ends 1] boost$side o3.b
        gate bpcas$side vcp o3.t
        tie bsrc$side [lindex $ends 0]
        sd bsrc$side [lindex $ends 1] boost${side}_top o3.b
        gate bsrc$side vbp o3.t
    }
    sd mro2 0 outp o3.b
    sd mro2 1 outn o3.b
    gate mro2 rstb o3.t
    tie mri2 0
    sd mri2 1 rstb o3.b
    gate mri2 rst o3.t

    # NMOS cascodes, boost NMOS and the output reset switch
    lassign [finger $ota(ncas)] w l nf
    lassign [finger $ota(bcas)] wc lc nfc
    lassign [finger $ota(bamp)] wa la nfa
    lassign [finger $::sw(ro_n)] wo lo nfo
    lassign [finger $::sw(ri_n)] wi li nfi
    set wmid [mos_width nmos $lo $nfo]
    set winv [mos_width nmos $li $nfi]
    set devices [pairs nmos [expr {$wmid / 2.0 + $winv + 2.0}] 1.0 [list \
        [list ncasp ncasn $w $l $nf] [list bcasp bcasn $wc $lc $nfc] [list bampp bampn $wa $la $nfa]]]
    lappend devices [list mro1 $wo $lo $nfo [expr {-$wmid / 2.0}] 1]
    lappend devices [list mri1 $wi $li $nfi [expr {$wmid / 2.0 + 1.0}] 1]
    set y [row o4 nmos vss $y {{boostp boostn} {foldp foldn} {vcn} {rst}} \
        {{foldp} {foldn} {outp} {outn} {boostp_mid boostn_mid} {boostp boostn} {rstb}} $devices]
    foreach side {p n} {
        set ends [expr {$side eq "p" ? {0 1} : {1 0}}]
        set even [columns $nf 0]
        set odd [columns $nf 1]
        sd ncas$side $even fold$side o4.b
        sd ncas$side $odd out$side o4.b
        gate ncas$side boost$side o4.t
        sd bcas$side [lindex $ends 0] boost$side o4.b
        sd bcas$side [lindex $ends 1] boost${side}_mid o4.b
        gate bcas$side vcn o4.t
        tie bamp$side [lindex $ends 0]
        sd bamp$side [lindex $ends 1] boost${side}_mid o4.b
        gate bamp$side fold$side o4.t
    }
    sd mro1 0 outp o4.b
    sd mro1 1 outn o4.b
    gate mro1 rst o4.t
    tie mri1 0
    sd mri1 1 rstb o4.b
    gate mri1 rst o4.t

    # fixed and CMFB sinks, each pair in one diffusion on vss
    set order [mirror_order {P N N P N P P}]
    foreach {name size bias} [list sinks $ota(sink) vbn cmsinks $ota(cmsink) cmfb] {
        lassign [finger $size] w l nf
        if {$nf != 14} { error "the sink order is written for 2 x 14 fingers" }
        set nf2 [expr {2 * $nf}]
        set width [mos_width nmos $l $nf2]
        set rowname [expr {$bias eq "vbn" ? "o5" : "o6"}]
        set y [row $rowname nmos vss $y [list $bias] {{foldp} {foldn}} \
            [list [list $name $w $l $nf2 [expr {-$width / 2.0}] 1]]]
        set k 0
        foreach kind $order {
            sd $name [expr {2 * $k + 1}] [dict get {P foldp N foldn} $kind] $rowname.b
            incr k
        }
        tie $name [columns $nf2 0]
        gate $name $bias $rowname.t
    }

    # CMFB refresh switches
    set specs {}
    foreach part {rtv rtc rbvn rbon} {
        lassign [finger $ota($part)] w l nf
        lappend specs [list ${part}p ${part}n $w $l $nf]
    }
    set y [row o7 nmos vss $y {{p1} {p2}} \
        {{refreshp_top refreshn_top} {refreshp_bot refreshn_bot} {vbn} {cmfb} {vcmo} {outp outn}} \
        [pairs nmos 1.0 1.0 $specs]]
    foreach side {p n} {
        set ends [expr {$side eq "p" ? {0 1} : {1 0}}]
        lassign $ends a b
        sd rtv$side $a refresh${side}_top o7.b
        sd rtv$side $b vbn o7.b
        gate rtv$side p1 o7.t
        sd rtc$side $a refresh${side}_top o7.b
        sd rtc$side $b cmfb o7.b
        gate rtc$side p2 o7.t
        sd rbvn$side $a refresh${side}_bot o7.b
        sd rbvn$side $b vcmo o7.b
        gate rbvn$side p1 o7.t
        sd rbon$side $a refresh${side}_bot o7.b
        sd rbon$side $b out$side o7.b
        gate rbon$side p2 o7.t
    }
    set specs {}
    foreach part {rbvp rbop} {
        lassign [finger $ota($part)] w l nf
        lappend specs [list ${part}p ${part}n $w $l $nf]
    }
    set y [row o8 pmos vdd $y {{p1b} {p2b}} {{refreshp_bot refreshn_bot} {vcmo} {outp outn}} \
        [pairs pmos 1.0 1.0 $specs]]
    foreach side {p n} {
        set ends [expr {$side eq "p" ? {0 1} : {1 0}}]
        lassign $ends a b
        sd rbvp$side $a refresh${side}_bot o8.b
        sd rbvp$side $b vcmo o8.b
        gate rbvp$side p1b o8.t
        sd rbop$side $a refresh${side}_bot o8.b
        sd rbop$side $b out$side o8.b
        gate rbop$side p2b o8.t
    }
    return $y
}

# Cs1 and Ci1
#
# Eight columns of five 0.5 pF units inside a ring of dummy units. The columns
# belong to the sides p n n p n p p n, so the mirror about x = 0 exchanges the
# halves and every capacitor of a side has its centroid at the centre. The
# middle row is Cs1 and the other four rows are Ci1. Top plates are gathered on
# TopMetal2 and bottom plates on spines under the units.
#
# Magic extracts fringe capacitance out to 8 um from an edge, and no grounded
# wire fits in the gaps between units. The summing nodes therefore keep their
# TopMetal2 8 um clear of every Cs1 bottom plate. Rows 0 and 1 are taken down
# to their bus directly. Rows 3 and 4 of each half join two lines, one over
# each row midway between its gaps, which drop to the buses over the dummy
# columns. Each Cs1 top plate is taken from the centre of its column, the only
# place 8 um clear of both neighbours.
#
# The Cs1 row stands further from the Ci1 rows than they stand from each other.
# The margin of each Cs1 bottom plate couples by fringe to the Ci1 top plates
# across the gap, and only distance removes it. The extra space is the same
# above and below, so every capacitor keeps its centroid at the centre.

set array_sides {p n n p n p p n}
set array_pitch {20.0 20.7}
# Extra space above and below the Cs1 row. 4.035 um is the least that keeps each
# Cs1 bottom plate under 0.1 fF to its own summing node.
set cs1_apart 4.035
set bus_y {topn -2.6 topp -7.0 sump -11.4 sumn -15.8}
# heights of the lower and upper lines from the centres of rows 3 and 4,
# x of the inner and outer drops
set sum_lines {-0.65 0.0}
set sum_drops {89.0 95.6}

# Give the lower left corner of the array and the plate size.
proc array_origin {} {
    global array_unit array_pitch
    lassign $array_pitch px py
    set plate [expr {$array_unit + 1.2}]
    list [expr {-(10 * $px - ($px - $plate)) / 2.0}] 0.0 $plate
}

# Give the centre height of an array row, the dummy rows being -1 and 5.
proc array_row_y {r} {
    global array_pitch cs1_apart
    lassign [array_origin] x0 y0 plate
    set y [expr {$y0 + ($r + 1) * [lindex $array_pitch 1] + $plate / 2.0}]
    if {$r >= 2} { set y [expr {$y + $cs1_apart}] }
    if {$r >= 3} { set y [expr {$y + $cs1_apart}] }
    return $y
}

# Give the top edge of the top dummy row.
proc array_top {} {
    expr {[array_row_y 5] + [lindex [array_origin] 2] / 2.0}
}

proc draw_array {} {
    global array_unit array_pitch array_sides bus_y sum_lines sum_drops arrayspine
    set w $array_unit
    set px [lindex $array_pitch 0]
    lassign [array_origin] x0 y0 plate
    set half [expr {$plate / 2.0}]
    set inner [expr {$w / 2.0 - 0.2}]
    set lines [list [expr {[array_row_y 3] + [lindex $sum_lines 0]}] [expr {[array_row_y 4] + [lindex $sum_lines 1]}]]
    for {set c -1} {$c <= 8} {incr c} {
        for {set r -1} {$r <= 5} {incr r} {
            set cx [expr {$x0 + ($c + 1) * $px + $half}]
            set cy [array_row_y $r]
            cap array_${c}_$r $w $cx $cy
            if {$c < 0 || $c > 7 || $r < 0 || $r > 4} {
                # join each dummy to the next one along the ring
                if {($r == -1 || $r == 5) && $c < 8} {
                    rect metal5 [expr {$cx + $half - 0.1}] [expr {$cy - $half}] [expr {$cx + $px - $half + 0.1}] [expr {$cy + $half}]
                    rect metal6 [expr {$cx + $inner - 0.1}] [expr {$cy - $inner}] [expr {$cx + $px - $inner + 0.1}] [expr {$cy + $inner}]
                }
                if {($c == -1 || $c == 8) && $r < 5} {
                    set next [array_row_y [expr {$r + 1}]]
                    rect metal5 [expr {$cx - $half}] [expr {$cy + $half - 0.1}] [expr {$cx + $half}] [expr {$next - $half + 0.1}]
                    rect metal6 [expr {$cx - $inner}] [expr {$cy + $inner - 0.1}] [expr {$cx + $inner}] [expr {$next - $inner + 0.1}]
                }
                continue
            }
            set side [lindex $array_sides $c]
            set sign [expr {$side eq "p" ? -1 : 1}]
            if {$r == 2} {
                # Cs1 bottom plate down to metal3 in its own margin, with no tab into the gaps
                set xb [expr {$cx - 4 * $sign}]
                set yv [expr {$cy - $half + 0.35}]
                stack metal3 metal5 $xb $yv
                lappend arrayspine(bot$side,$xb) $yv
                via via6 $cx [expr {$cy - 4.0}]
                via via6 $cx [expr {$cy + 4.0}]
                lappend arrayspine(top$side,$cx) [expr {$cy + 4.0}]
                continue
            }

            # Ci1 bottom plate tab and via to its metal4 spine
            set xb [expr {$cx + 4 * $sign}]
            set yb [expr {$cy - $half}]
            rect metal5 [expr {$xb - 0.6}] [expr {$yb - 0.9}] [expr {$xb + 0.6}] [expr {$yb + 0.1}]
            via via4 $xb [expr {$yb - 0.55}]
            lappend arrayspine(out$side,$xb) [expr {$yb - 0.55}]

            # Ci1 top plate, below Cs1 straight to the bus
            set xt [expr {$cx + 6 * $sign}]
            if {$r < 2} {
                via via6 $xt [expr {$cy - 4.0}]
                lappend arrayspine(sum$side,$xt) [expr {$cy - 4.0}]
                continue
            }

            # above Cs1, the lower line for the net whose drop is inner in this half
            set level [expr {($side eq "p") == ($cx < 0) ? 0 : 1}]
            set yline [lindex $lines $level]
            set yfar [expr {$level == 0 ? [lindex $lines 1] - 4.5 : [lindex $lines 0] + 4.5}]
            if {$r == 3 + $level} {
                via via6 $xt $yline
            } else {
                via via6 $xt $yfar
                vwire metal7 $xt $yline $yfar 2.2
            }
            lappend sumline(sum$side,$level,[expr {$cx < 0 ? -1 : 1}]) $xt
        }
    }

    # lines above Cs1 out to their drops
    foreach key [array names sumline] {
        lassign [split $key ,] net level end
        set x [expr {$end * [lindex $sum_drops $level]}]
        set xs [concat $sumline($key) $x]
        hwire metal7 [lindex $lines $level] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 2.2
        lappend arrayspine($net,$x) [lindex $lines $level]
    }

    # TopMetal2 spines down to the TopMetal1 buses
    foreach key [array names arrayspine] {
        lassign [split $key ,] net x
        if {![string match top* $net] && ![string match sum* $net]} continue
        set ybus [dict get $bus_y $net]
        vwire metal7 $x $ybus [tcl::mathfunc::max {*}$arrayspine($key)] 2.2
        via via6 $x $ybus
    }

    # dummies: both plates to vss through the corridors
    set cy [array_row_y 2]
    foreach sign {-1 1} {
        set xv [expr {$sign * -100.7}]
        rect metal6 [expr {$sign * -101.6}] [expr {$cy - 0.85}] [expr {$sign * -98.2}] [expr {$cy + 0.85}]
        rect metal5 [expr {$sign * -102.5}] [expr {$cy - 0.5}] [expr {$sign * -99.6}] [expr {$cy + 0.5}]
        via via5 $xv $cy
        via via4 [expr {$sign * -102.0}] $cy
    }
}

# TopMetal1 buses below the array, over a metal5 shield on vss
proc draw_buses {} {
    global bus_y arrayspine
    foreach {net y} $bus_y {
        set xs {}
        foreach key [array names arrayspine $net,*] { lappend xs [lindex [split $key ,] 1] }
        set a [expr {[string match top* $net] ? -100.0 : [tcl::mathfunc::min {*}$xs] - 1.2}]
        hwire metal6 $y $a [expr {[tcl::mathfunc::max {*}$xs] + 1.2}] 2.4
    }
    set lo [expr {[dict get $bus_y sumn] - 1.9}]
    set hi [expr {[dict get $bus_y sump] + 1.9}]
    foreach {x1 x2} {-98 -4.5 4.5 98} {
        rect metal5 $x1 $lo $x2 $hi
    }
    foreach x {-98 98} {
        hwire metal5 [expr {($lo + $hi) / 2.0}] $x [expr {$x < 0 ? -102.5 : 102.5}] 1.0
        via via4 [expr {$x < 0 ? -102.0 : 102.0}] [expr {($lo + $hi) / 2.0}]
    }
    # summing and top nodes down to metal4
    foreach {net x} {sump -3 sumn 3 topp -20 topn 20} {
        stack metal6 metal4 $x [dict get $bus_y $net]
    }
}

# Top-plate switches and summing-node reset, between the buses and ota1
proc draw_t1 {y} {
    global sw
    set specs {}
    foreach part {rs top_s top_c} {
        lassign [finger $sw($part)] w l nf
        lappend specs [list t1_${part}_p t1_${part}_n $w $l $nf]
    }
    set y [row t1 nmos vss $y {{p1e} {p2e} {rst}} \
        {{outp} {outn} {vcmi} {topp} {topn} {sump} {sumn}} [pairs nmos 1.5 1.5 $specs]]
    foreach side {p n} {
        lassign [expr {$side eq "p" ? {0 1} : {1 0}}] a b
        sd t1_rs_$side $a sum$side t1.b
        sd t1_rs_$side $b vcmi t1.b
        gate t1_rs_$side rst t1.t
        sd t1_top_s_$side $a sum$side t1.b
        sd t1_top_s_$side $b top$side t1.b
        gate t1_top_s_$side p2e t1.t
        sd t1_top_c_$side $a vcmi t1.b
        sd t1_top_c_$side $b top$side t1.b
        gate t1_top_c_$side p1e t1.t
    }
    return $y
}

# Bottom-plate switches, reference gating and timing above the array
#
# Four rows from the top: timing PMOS (u4) and NMOS (u3), then switch and
# gating PMOS (u2) and NMOS (u1). Each pair of rows is drawn by columns, a
# PMOS over an NMOS in the same place.

# Timing columns from the left: PMOS name, size, drain, source and gate, then
# the same for the NMOS. Each delay capacitor takes the NMOS place under its
# bias unit, so dly and dlyh stay next to their chains.
set timing {
    mr1 r1 mr2 VDD p2b     mr3 r3 p2r VSS p2b
    mr2 r2 p2r mr2 rst     mr4 r4 p2r VSS rst
    mr5 r5 p2rb VDD p2r    mr6 r6 p2rb VSS p2r
    mt1 t1 mts VDD vbp     c_delay delay {} {} {}
    mt2 t2 dly mts p2rb    mt3 t3 dly VSS p2rb
    mt4 t4 dlyb VDD dly    mt5 t5 dlyb VSS dly
    mt6 t6 p2d VDD dlyb    mt7 t7 p2d VSS dlyb
    mt8 t8 p2db VDD p2d    mt9 t9 p2db VSS p2d
    ms1 s1 shb VDD p2r     ms3 s3 shb mss p2r
    ms2 s2 shb VDD p2db    ms4 s4 mss VSS p2db
    ms5 s5 sh VDD shb      ms6 s6 sh VSS shb
    mh1 h1 mhs VDD vbp     c_hold hold {} {} {}
    mh2 h2 dlyh mhs p2db   mh3 h3 dlyh VSS p2db
    mh4 h4 dlyhb VDD dlyh  mh5 h5 dlyhb VSS dlyh
    mh6 h6 p2h VDD dlyhb   mh7 h7 p2h VSS dlyhb
    mh8 h8 p2hb VDD p2h    mh9 h9 p2hb VSS p2h
}

# Switch and gating columns of the p half from the middle outwards: PMOS names
# in both halves, size, drain, source and gate, then the same for the NMOS. The
# p2d and p2db gates sit innermost, because those tracks cross both halves.
set gating {
    mbp1 mdp1 bp1 mbp mbk p2db      mbn1 mdn1 bn1 dnp VSS p2db
    map1 mcp1 ap1 dpp VDD p2d       man1 mcn1 an1 mak map p2d
    map0 mcp0 ap0 dpp VDD p2        man0 mcn0 an0 dpp mak p2
    mbp0 mdp0 bp0 mbk mbs p2b       mbn0 mdn0 bn0 dnp VSS p2b
    mbp2 mdp2 bp2 dnp mbp y1        mbn2 mdn2 bn2 dnp VSS y1
    map2 mcp2 ap2 dpp VDD y1        man2 mcn2 an2 map mas y1
    mbp3 mdp3 bp3 mbs VDD vbp       man3 mcn3 an3 mas VSS vbn
    mbp4 mdp4 bp4 mbs VDD p2hb      man4 mcn4 an4 mas VSS p2h
    mrpp mrpn ref_p botp vrefp dpp  mrnp mrnn ref_n botp vrefn dnp
    mipp mipn in_p vinp botp p1b    minp minn in_n vinp botp p1
}

# p half nets and their n half mirrors
set n_half {
    botp botn  vinp vinn  dpp dpn  dnp dnn  y1 y1b
    mak mck    map mcn    mas mcs  mbk mdk  mbp mdp mbs mds
}

set u1_top {{p2db} {sh} {p2d} {p2h} {p2} {p2b} {p1} {y1 y1b} {vbn} {dpp dpn} {dnp dnn}}
set u1_bot {{dpp dpn} {dnp dnn} {mak mck} {map mcn} {mas mcs} {botp} {botn} {vinp vinn} {vrefn}}
set u2_top {{p1b} {p2b} {p2} {y1 y1b} {vbp} {p2db} {shb} {p2d} {p2hb} {dpp dpn} {dnp dnn}}
set u2_bot {{dpp dpn} {dnp dnn} {mbk mdk} {mbp mdp} {mbs mds} {botp} {botn} {vinp vinn} {vrefp}}
# The hold delay lies right of the plate-share columns, so its nets share lanes
# with those of the reference delay.
set u3_top {{p2b} {rst} {p2r} {shb} {p2db} {p2d p2h} {p2rb} {dlyb dlyhb} {dly dlyh}}
set u3_bot {{dly dlyh} {dlyb dlyhb} {p2rb} {mss} {shb} {p2r} {p2d p2h} {p2db p2hb} {sh}}
set u4_top {{p2b} {rst} {p2r} {vbp} {shb} {p2db} {p2d p2h} {p2rb} {dlyb dlyhb} {dly dlyh}}
set u4_bot {{dly dlyh} {dlyb dlyhb} {mts mhs} {p2rb} {mr2} {p2r} {p2d p2h} {p2db p2hb} {shb} {sh}}

# Look a part up in the logic sizes, then in the switch sizes.
proc size_of {part} {
    global logic sw
    if {[info exists logic($part)]} { return $logic($part) }
    return $sw($part)
}

# Tell a delay capacitor from an NMOS in the timing table.
proc is_cap {name} { string match c_* $name }

# Give the outer width of a device from its size entry.
proc outer {type size} {
    lassign [finger $size] w l nf
    mos_width $type $l $nf
}

# Give a device spec centred in a column.
proc centred {type name size left width} {
    lassign [finger $size] w l nf
    list $name $w $l $nf [expr {$left + ($width - [mos_width $type $l $nf]) / 2.0}] 1
}

# Give the name of a p half net in the n half.
proc mirrored {net} {
    global n_half
    if {[dict exists $n_half $net]} { return [dict get $n_half $net] }
    return $net
}

# Wire a one-finger device: drain, source or a supply tie, and gate.
proc connect {name a b g chan {cols {0 1}}} {
    lassign $cols ia ib
    sd $name $ia $a $chan.b
    if {$b in {VDD VSS}} { tie $name $ib } else { sd $name $ib $b $chan.b }
    gate $name $g $chan.t
}

proc draw_upper {ybottom} {
    global sw logic timing gating upper_x u1_top u1_bot u2_top u2_bot u3_top u3_bot u4_top u4_bot

    # row heights from the widest finger of each row
    set tall [dict create u1 [lindex [finger $sw(join_n)] 0] u2 [lindex [finger $sw(join_p)] 0]]
    foreach {pname ppart pa pb pg nname npart na nb ng} $timing {
        dict lappend tall u4 [lindex [finger $logic($ppart)] 0]
        if {![is_cap $nname]} { dict lappend tall u3 [lindex [finger $logic($npart)] 0] }
    }
    foreach {pp pn ppart pa pb pg np nn npart na nb ng} $gating {
        dict lappend tall u2 [lindex [finger [size_of $ppart]] 0]
        dict lappend tall u1 [lindex [finger [size_of $npart]] 0]
    }
    set y [expr {$ybottom + 1.5}]
    foreach name {u1 u2 u3 u4} {
        set maxw [tcl::mathfunc::max {*}[dict get $tall $name]]
        set y [expr {$y + [row_height [set ${name}_top] [set ${name}_bot] $maxw]}]
    }
    set ytop $y

    # timing columns, centred on the last two stages of the delay chain
    set gap 1.0
    set x 0.0
    foreach {pname ppart pa pb pg nname npart na nb ng} $timing {
        set width [outer pmos $logic($ppart)]
        if {[is_cap $nname]} {
            set width [expr {max($width, $logic($npart) + 5.4)}]
        } else {
            set width [expr {max($width, [outer nmos $logic($npart)])}]
        }
        set slot($pname) [list $x $width]
        set x [expr {$x + $width + $gap}]
    }
    foreach name {mt6 mt8} {
        lassign $slot($name) left width
        lappend middle [expr {$left + $width + $gap / 2.0}]
    }
    set shift [snap [expr {-([lindex $middle 0] + [lindex $middle 1]) / 2.0}]]
    set pmos {}
    set nmos {}
    foreach {pname ppart pa pb pg nname npart na nb ng} $timing {
        lassign $slot($pname) left width
        set left [expr {$left + $shift}]
        set slot($pname) [list $left $width]
        lappend pmos [centred pmos $pname $logic($ppart) $left $width]
        if {![is_cap $nname]} { lappend nmos [centred nmos $nname $logic($npart) $left $width] }
    }

    # spines in the gaps after their columns; each capacitor to the right of its column
    foreach {net name} {p2rb mr5 dlyb mt4 p2d mt6 p2db mt8 shb ms2 sh ms5 dlyhb mh4 p2h mh6 p2hb mh8} {
        lassign $slot($name) left width
        set upper_x($net) [expr {$left + $width + $gap / 2.0}]
    }
    foreach {pname ppart pa pb pg nname npart na nb ng} $timing {
        if {![is_cap $nname]} continue
        lassign $slot($pname) left width
        set upper_x($nname) [expr {$left + $width - $logic($npart) / 2.0 - 3.3}]
    }

    set y [row u4 pmos vdd $y $u4_top $u4_bot $pmos]
    set y [row u3 nmos vss $y $u3_top $u3_bot $nmos]
    foreach {pname ppart pa pb pg nname npart na nb ng} $timing {
        connect $pname $pa $pb $pg u4
        if {![is_cap $nname]} { connect $nname $na $nb $ng u3 }
    }

    # switch and gating columns, the widest device of each setting the pitch
    lassign [finger $sw(join_p)] wp lp nfp
    lassign [finger $sw(join_n)] wn ln nfn
    set start [expr {[mos_width pmos $lp $nfp] / 2.0 + 1.5}]
    set x $start
    set pspecs {}
    set nspecs {}
    foreach {pp pn ppart pa pb pg np nn npart na nb ng} $gating {
        set psize [size_of $ppart]
        set nsize [size_of $npart]
        set width [expr {max([outer pmos $psize], [outer nmos $nsize])}]
        lappend pspecs [list $pp $pn {*}[finger $psize] 1 $width]
        lappend nspecs [list $np $nn {*}[finger $nsize] 1 $width]
        set edge($np) [expr {$x + $width}]
        set x [expr {$x + $width + 1.5}]
    }
    foreach {net name} {dnp man2 dpp man3} {
        set upper_x($net) [expr {$edge($name) + 0.75}]
    }
    # p2 and p2b join the two gating rows beside the first column, so their long
    # tracks to the corridor run in one channel only.
    set upper_x(p2) [expr {-$edge(mbn1) - 0.75}]
    set upper_x(p2b) [expr {$edge(mbn1) + 0.75}]
    set pmos [pairs pmos $start 1.5 $pspecs]
    lappend pmos [list mjp $wp $lp $nfp [expr {-[mos_width pmos $lp $nfp] / 2.0}] 1]
    set nmos [pairs nmos $start 1.5 $nspecs]
    lappend nmos [list mjn $wn $ln $nfn [expr {-[mos_width nmos $ln $nfn] / 2.0}] 1]
    set y [row u2 pmos vdd $y $u2_top $u2_bot $pmos]
    set y [row u1 nmos vss $y $u1_top $u1_bot $nmos]
    foreach {pp pn ppart pa pb pg np nn npart na nb ng} $gating {
        foreach {p n a b g chan} [list $pp $pn $pa $pb $pg u2 $np $nn $na $nb $ng u1] {
            connect $p $a $b $g $chan
            connect $n [mirrored $a] [mirrored $b] [mirrored $g] $chan {1 0}
        }
    }
    sd mjn 0 botp u1.b
    sd mjn 1 botn u1.b
    gate mjn sh u1.t
    sd mjp 0 botp u2.b
    sd mjp 1 botn u2.b
    gate mjp shb u2.t
    return [list $y $ytop]
}

# Offset trim array
#
# The 126 trim units sit beside Cs1 and Ci1, in a common-centroid block of
# their own inside their own ring of dummies. The p and n halves of 8 x 8
# places are mirrored about the block's axis. In each half bit 5 takes rows
# 0, 1, 6 and 7, bit 4 rows 2 and 5, and bits 3 to 0 the two middle rows;
# one middle place stays empty. Units of a bit in one row share a metal5
# bottom plate and each half's top plates are one TopMetal1 sheet.

set trim_axis -160.0
set trim_base 108.0
set trim_pitch {3.1 3.7 3.8}

# Bottom-plate regions of the p half: bit, first and last column, first and
# last row, and the column (with an offset) of the via to its metal4 bus.
set trim_regions {
    5 0 7 0 1 {6 0}    5 0 7 6 7 {6 0}    4 0 7 2 2 {1 0}    4 0 7 5 5 {1 0}
    3 0 1 3 4 {0 0}    3 6 7 3 4 {7 0}    2 2 2 3 4 {2 0}    2 5 5 3 4 {5 0}
    1 3 3 3 3 {3 0}    1 4 4 4 4 {4 0.7}  0 4 4 3 3 {4 -0.7}
}

# Give the left edge of a trim column and the bottom of a trim row.
proc trim_x {half col} {
    global trim_axis trim_pitch trimsize
    lassign $trim_pitch tx ty tr
    set u $trimsize(unit)
    set gap [expr {$tr - $u}]
    set left [expr {$trim_axis - $gap / 2.0 - $u - (7 - $col) * $tx}]
    if {$half eq "n"} { return [expr {2 * $trim_axis - $left - $u}] }
    return $left
}

proc trim_y {row} {
    global trim_base trim_pitch
    lassign $trim_pitch tx ty tr
    expr {$trim_base + $row * $ty}
}

proc draw_trim_array {} {
    global trimsize trim_pitch trim_regions trim_axis trimbus
    set u $trimsize(unit)
    set hu [expr {$u / 2.0}]
    lassign $trim_pitch tx ty tr
    set empty {4 3}
    foreach half {p n} {
        for {set c 0} {$c < 8} {incr c} {
            for {set r 0} {$r < 8} {incr r} {
                if {[list $r $c] eq $empty} continue
                cap trim_${half}_${c}_$r $u [expr {[trim_x $half $c] + $hu}] [expr {[trim_y $r] + $hu}]
            }
        }
        foreach {bit c1 c2 r1 r2 tap} $trim_regions {
            set xa [trim_x $half $c1]
            set xb [expr {[trim_x $half $c2] + $u}]
            if {$half eq "n"} { lassign [list [trim_x n $c2] [expr {[trim_x n $c1] + $u}]] xa xb }
            set ya [trim_y $r1]
            rect metal5 [expr {$xa - 0.6}] [expr {$ya - 0.6}] [expr {$xb + 0.6}] [expr {[trim_y $r2] + $u + 0.6}]
            lassign $tap tc offset
            set sign [expr {$half eq "p" ? 1 : -1}]
            set xv [expr {[trim_x $half $tc] + $hu + $sign * $offset}]
            set yv [expr {$ya - ($ty - $u) / 2.0}]
            rect metal5 [expr {$xv - 0.15}] [expr {$yv - 0.15}] [expr {$xv + 0.15}] $ya
            via via4 $xv $yv
            lappend trimbus(b$half$bit) [list $xv $yv]
        }
        # one TopMetal1 sheet over the half
        set xs [list [trim_x $half 0] [trim_x $half 7]]
        rect metal6 [expr {[tcl::mathfunc::min {*}$xs] - 0.02}] [expr {[trim_y 0] - 0.02}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $u + 0.02}] [expr {[trim_y 7] + $u + 0.02}]
    }

    # ring of dummies
    set xl [expr {[trim_x p 0] - $tr}]
    set xr [expr {[trim_x n 0] + $tr}]
    set yl [expr {[trim_y 0] - $tr}]
    set yh [expr {[trim_y 7] + $tr}]
    set xs [list $xl]
    for {set c 0} {$c < 8} {incr c} { lappend xs [trim_x p $c] }
    for {set c 7} {$c >= 0} {incr c -1} { lappend xs [trim_x n $c] }
    lappend xs $xr
    set ys [list $yl]
    for {set r 0} {$r < 8} {incr r} { lappend ys [trim_y $r] }
    lappend ys $yh
    set k 0
    foreach x $xs {
        foreach y [list $yl $yh] { cap trim_ring_[incr k] $u [expr {$x + $hu}] [expr {$y + $hu}] }
    }
    foreach y [lrange $ys 1 end-1] {
        foreach x [list $xl $xr] { cap trim_ring_[incr k] $u [expr {$x + $hu}] [expr {$y + $hu}] }
    }
    foreach {x1 y1 x2 y2} [list $xl $yl $xr $yl  $xl $yh $xr $yh  $xl $yl $xl $yh  $xr $yl $xr $yh] {
        rect metal5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + $u + 0.6}] [expr {$y2 + $u + 0.6}]
        rect metal6 [expr {$x1 - 0.02}] [expr {$y1 - 0.02}] [expr {$x2 + $u + 0.02}] [expr {$y2 + $u + 0.02}]
    }
    # ring plates shorted and taken to vss on the right
    set yc [expr {[trim_y 4] + $hu}]
    set xe [expr {$xr + $u}]
    rect metal6 [expr {$xe - 1.0}] [expr {$yc - 0.85}] [expr {$xe + 3.0}] [expr {$yc + 0.85}]
    hwire metal5 $yc [expr {$xe}] -102.0 0.8
    via via5 [expr {$xe + 2.2}] $yc
    via via4 -102.0 $yc

    # sheets up to TopMetal2
    foreach half {p n} {
        set xc [expr {[trim_x p 3] + $u + ($tx - $u) / 2.0}]
        if {$half eq "n"} { set xc [expr {2 * $trim_axis - $xc}] }
        set trimbus(sheet$half) [list $xc [expr {[trim_y 4] - ($ty - $u) / 2.0}]]
        via via6 {*}$trimbus(sheet$half)
    }
}

# Trim bit slices below the trim array, bit 5 on the left. Each slice holds the
# enable gate (NAND with p2r and an inverter) between the plate switches of the
# p and n halves.
set trim_slice {x0 -214.0 slot 2.2 pitch 16.4}
set tn_top {{p2r} {trim0 trim1 trim2 trim3 trim4 trim5} {gb0 gb1 gb2 gb3 gb4 gb5} {g0 g1 g2 g3 g4 g5}}
set tn_bot {{vcmo} {vt5} {vt7} {bp0 bp1 bp2 bp3 bp4 bp5} {bn0 bn1 bn2 bn3 bn4 bn5}
    {gm0 gm1 gm2 gm3 gm4 gm5} {gb0 gb1 gb2 gb3 gb4 gb5} {g0 g1 g2 g3 g4 g5}}
set tp_bot {{vcmo} {vt5} {vt7} {bp0 bp1 bp2 bp3 bp4 bp5} {bn0 bn1 bn2 bn3 bn4 bn5}
    {gb0 gb1 gb2 gb3 gb4 gb5} {g0 g1 g2 g3 g4 g5}}

# Give the left edge of a bit slice.
proc slice_x {bit} {
    global trim_slice
    expr {[dict get $trim_slice x0] + (5 - $bit) * [dict get $trim_slice pitch]}
}

proc draw_trim_logic {y} {
    global trimsize trim_slice tn_top tn_bot tp_bot
    set slot [dict get $trim_slice slot]
    set lanes {}
    foreach half {p n} { for {set bit 0} {$bit < 6} {incr bit} { lappend lanes b$half$bit } }
    set y [expr {[channel tr $y $lanes] - 0.6}]
    set pmos {}
    set nmos {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set x [slice_x $bit]
        foreach {p n} {hp hp lp lp ga ga gb gb inv inv hn hn ln ln} {
            foreach {list type name part} [list pmos pmos $p [expr {$p in {ga gb} ? "gate_p" : $p eq "inv" ? "inv_p" : "plate_p"}] \
                    nmos nmos $n [expr {$n in {ga gb} ? "gate_n" : $n eq "inv" ? "inv_n" : "plate_n"}]] {
                lassign [finger $trimsize($part)] w l nf
                lappend $list [list t${type}_${name}_$bit $w $l $nf $x 1]
            }
            set x [expr {$x + $slot}]
        }
    }
    set y [row tp pmos vdd $y $tn_top $tp_bot $pmos]
    set y [row tn nmos vss $y $tn_top $tn_bot $nmos]
    for {set bit 0} {$bit < 6} {incr bit} {
        # bit 5 swings the other way for the weight -32
        set low_p [expr {$bit == 5 ? "vt7" : "vt5"}]
        set low_n [expr {$bit == 5 ? "vt5" : "vt7"}]
        foreach {name a b g chan} [list \
            tnmos_hp bp$bit vcmo gb$bit tn    tnmos_lp bp$bit $low_p g$bit tn \
            tnmos_ga gb$bit gm$bit p2r tn     tnmos_gb gm$bit VSS trim$bit tn \
            tnmos_inv g$bit VSS gb$bit tn     tnmos_hn bn$bit vcmo gb$bit tn \
            tnmos_ln bn$bit $low_n g$bit tn \
            tpmos_hp bp$bit vcmo g$bit tp     tpmos_lp bp$bit $low_p gb$bit tp \
            tpmos_ga gb$bit VDD p2r tp        tpmos_gb gb$bit VDD trim$bit tp \
            tpmos_inv g$bit VDD gb$bit tp     tpmos_hn bn$bit vcmo g$bit tp \
            tpmos_ln bn$bit $low_n gb$bit tp] {
            connect ${name}_$bit $a $b $g $chan
        }
    }
    return $y
}

# Reference ladder and tap decoupling, right of the array
#
# Eight rppd bars in series, from VREFN on the left to VREFP, joined
# alternately at the top and the bottom. The decoupling capacitors are stacked
# at the right edge with their bottom plates on a vss spine.

set ladder_x 116.0
set ladder_pitch 3.0
set ladder_nodes {vrefn t3 vcmi vt5 vcmo vt7 t8 t9 vrefp}
set ladder_taps {vrefn vcmi vt5 vcmo vt7 vrefp}

proc draw_ladder {ymid} {
    global ladder_r ladder_x ladder_pitch ladder_nodes ladder_taps
    lassign $ladder_r w l
    set half [expr {$l / 2.0}]
    set ends {}
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$ladder_x + $k * $ladder_pitch}]
        set cell [magic::gencell_makecell sg13g2::rppd w $w l $l b 0 bar 0 guard 0]
        box values [snap $x] [snap $ymid] [snap $x] [snap $ymid]
        getcell $cell child 0 0
        identify ladder_r[expr {$k + 1}]
        # head contacts on metal1
        set top [expr {$ymid + $half + 0.24}]
        set bot [expr {$ymid - $half - 0.24}]
        lappend ends [list $x $top $bot]
    }
    # series joints, alternately at the top and the bottom
    foreach k {0 2 4 6} {
        lassign [lindex $ends $k] x1 top1 bot1
        lassign [lindex $ends [expr {$k + 1}]] x2
        hwire metal1 $top1 $x1 $x2 0.29
    }
    foreach k {1 3 5} {
        lassign [lindex $ends $k] x1 top1 bot1
        lassign [lindex $ends [expr {$k + 1}]] x2
        hwire metal1 $bot1 $x1 $x2 0.29
    }
    # taps: node j joins resistors j and j + 1, at the top for odd j
    set top {}
    set bottom {}
    foreach net $ladder_taps {
        set j [lsearch $ladder_nodes $net]
        set k [expr {min($j, 7)}]
        lassign [lindex $ends $k] x ytop ybot
        if {$j % 2} {
            lassign [lindex $ends [expr {$j - 1}]] x
            set x [expr {$x + $ladder_pitch / 2.0}]
            via via1 $x $ytop
            pin lt $net $x $ytop
            lappend top [list $net]
        } elseif {$j == 0 || $j == 8} {
            # the end heads carry the generator's own vias
            pin lb $net $x [expr {$ybot - 0.1}]
            lappend bottom [list $net]
        } else {
            lassign [lindex $ends [expr {$j - 1}]] x
            set x [expr {$x + $ladder_pitch / 2.0}]
            via via1 $x $ybot
            pin lb $net $x $ybot
            lappend bottom [list $net]
        }
    }
    channel lt [expr {$ymid + $half + 0.8 + 0.6 * ([llength $top] - 1)}] $top
    channel lb [expr {$ymid - $half - 0.9}] $bottom
}

# Give the ladder channel that holds a tap.
proc ladder_chan {net} {
    global ladder_nodes
    expr {[lsearch $ladder_nodes $net] % 2 ? "lt" : "lb"}
}

# Stack the decoupling capacitors from ybase upwards, right edges at xright.
proc draw_decaps {xright ybase} {
    global decap decapterm
    set y $ybase
    foreach net {vt7 vt5 vcmi vcmo} {
        set w $decap($net)
        set p [expr {$w / 2.0 + 0.6}]
        set cx [expr {$xright - $p}]
        set cy [expr {$y + $p}]
        cap decap_$net $w $cx $cy
        # top plate: TopMetal1 tab to the left, down to metal5
        rect metal6 [expr {$cx - $p - 2.7}] [expr {$cy - 0.85}] [expr {$cx - $w / 2.0 + 1.0}] [expr {$cy + 0.85}]
        via via5 [expr {$cx - $p - 1.8}] $cy
        set decapterm($net) [list [expr {$cx - $p - 1.8}] $cy]
        # bottom plate: metal5 tab to the right, onto the vss spine
        rect metal5 [expr {$xright - 0.1}] [expr {$cy - 0.5}] [expr {$xright + 1.5}] [expr {$cy + 0.5}]
        via via4 [expr {$xright + 1.0}] $cy
        set y [expr {$y + 2 * $p + 2.5}]
    }
    return $y
}

# Corridors beside the array carry the nets shared between the blocks.
array set corridor {
    vss,l -102.0  vdd,l -103.5  vbp,l -105.0  vbn,l -105.8  rst,l -106.6  p2r,l -107.4
    vcmo,l -108.2 vt5,l -109.0  vt7,l -109.8
    vss,r 102.0   vdd,r 103.5   p1,r 105.0    p1b,r 105.8   p2b,r 106.6   vcmi,r 107.4
    vcmo,r 108.2  vt5,r 109.0   vt7,r 109.8   vrefp,r 110.6 vrefn,r 111.4
    p2,r 112.2
}

# Label a port on an end of its spine or on its track.
proc port_on_spine {net where} {
    global spines
    foreach s $spines {
        lassign $s name x lo hi
        if {$name eq $net} {
            tag $net metal4 $x [expr {$where eq "top" ? $hi : $lo}]
            return
        }
    }
    error "no spine for port $net"
}

proc port_on_track {net chan} {
    global span track
    lassign $span($chan,$net) a b
    tag $net metal3 $a $track($chan,$net)
}

# Give the height of a row's tap strip.
proc ytap {name} { lindex $::rowinfo($name) 2 }

# Placement

puts "integ1: Cs1 and Ci1 array"
draw_array
draw_buses
puts "integ1: top-plate switches and ota1"
set y [draw_t1 -18.2]
set yota [draw_ota [expr {$y - 0.3}]]
set yg [channel g [expr {$yota - 0.3}] {{vss} {vdd} {vcmo} {vt5} {vt7}}]
puts "integ1: bottom-plate switches and timing"
lassign [draw_upper [expr {[array_top] + 1.4}]] yupper ytop
puts "integ1: trim array and bit slices"
draw_trim_array
draw_trim_logic [expr {[trim_y 0] - [lindex $trim_pitch 2] - 1.8}]
puts "integ1: ladder and decoupling"
draw_ladder 60.0
draw_decaps 200.0 -5.0

# CMFB capacitors left and right of the sinks
set ycap [expr {[ytap o7] + 2.0}]
foreach side {p n} sign {-1 1} {
    set cx [expr {$sign * 62.0}]
    cap c_refresh$side $ota(refresh) $cx $ycap
    lassign [cap_terms $ota(refresh) $cx $ycap] xt yt xb yb
    spine refresh${side}_top $xt {o7.b} $yt
    spine refresh${side}_bot $xb {o7.b o8.b} $yb
    set ys [expr {$ycap + $ota(refresh) / 2.0 + $ota(sense) / 2.0 + 3.5}]
    cap c_sense$side $ota(sense) $cx $ys
    lassign [cap_terms $ota(sense) $cx $ys] xt yt xb yb
    spine cmfb $xt {o7.b} $yt
    spine out$side $xb {o7.b} $yb
}

# delay capacitors in their columns of the timing rows
set ydly [expr {([ytap u3] + [ytap u4]) / 2.0}]
foreach {name net size} {c_delay dly delay c_hold dlyh hold} {
    cap $name $logic($size) $upper_x($name) $ydly
    lassign [cap_terms $logic($size) $upper_x($name) $ydly] xt yt xb yb
    spine $net $xt {u3.t u3.b u4.t u4.b} $yt
    strip_to u3 $xb
    vwire metal4 $xb $yb [ytap u3] 0.3
}

# Wiring

puts "integ1: wiring"
# array bottom plates
set yexit [expr {[array_row_y 5] - [lindex [array_origin] 2] / 2.0}]
foreach key [array names arrayspine] {
    lassign [split $key ,] net x
    set ys $arrayspine($key)
    switch -glob $net {
        out* {
            set chans {t1.b}
            if {abs(abs($x) - 14) < 0.01} { set chans {t1.b o3.b o4.b o7.b o8.b} }
            spine $net $x $chans [tcl::mathfunc::max {*}$ys] 0.4
        }
        bot* {
            # Up to the top dummy row the Cs1 bottom plates run on metal3 under a vss
            # strip on metal4, which hides them from the Ci1 top plates across the gaps.
            set ylow [tcl::mathfunc::min {*}$ys]
            vwire metal3 $x $ylow [expr {$yexit + 2.8}] 0.3
            rect metal4 [expr {$x - 0.4}] [expr {$ylow + 0.45}] [expr {$x + 0.4}] [expr {$yexit + 1.8}]
            via via4 $x [expr {$yexit + 1.4}]
            via via3 $x [expr {$yexit + 2.8}]
            set chans {u1.b}
            if {abs(abs($x) - 6) < 0.01} { set chans {u1.b u2.b} }
            spine $net $x $chans [expr {$yexit + 2.8}] 0.4
        }
    }
}

# summing and top nodes from the buses
spine sump -3 {t1.b o1.t} [dict get $bus_y sump]
spine sumn 3 {t1.b o1.t} [dict get $bus_y sumn]
spine topp -20 {t1.b} [dict get $bus_y topp]
spine topn 20 {t1.b} [dict get $bus_y topn]

# ota1
spine tail 0 {o1.b o2.b}
spine foldp -9 {o1.b o4.t o4.b o5.b o6.b}
spine foldn 9 {o1.b o4.t o4.b o5.b o6.b}
spine otp -17 {o2.b o3.b}
spine otn 17 {o2.b o3.b}
spine boostp -25 {o3.b o4.t o4.b}
spine boostn 25 {o3.b o4.t o4.b}
spine rstb 1 {o3.t o3.b o4.b}
spine cmfb -1 {o6.t o7.b}

# switches and timing above the array
spine vinp -40 {u1.b u2.b} $ytop
spine vinn 40 {u1.b u2.b} $ytop
spine y1 -58 {u1.t u2.t} $ytop
spine y1b 58 {u1.t u2.t} $ytop
foreach {net mate chans} {
    dpp dpn {u1.t u1.b u2.b u2.t}  dnp dnn {u1.t u1.b u2.b u2.t}
} {
    spine $net [expr {-$upper_x($net)}] $chans
    spine $mate $upper_x($net) $chans
}
foreach {net chans} {
    p2d {u1.t u2.t u3.t u3.b u4.t u4.b}  p2db {u1.t u2.t u3.t u3.b u4.t u4.b}
    dlyb {u3.t u3.b u4.t u4.b}           p2rb {u3.t u3.b u4.t u4.b}
    sh {u1.t u3.b u4.b}                  shb {u2.t u3.t u3.b u4.t u4.b}
    p2 {u1.t u2.t}                       p2b {u1.t u2.t u3.t}
    dlyhb {u3.t u3.b u4.t u4.b}          p2h {u1.t u3.t u3.b u4.t u4.b}
    p2hb {u2.t u3.b u4.b}
} {
    spine $net $upper_x($net) $chans
}

# trim
foreach key [array names trimbus b*] {
    foreach at $trimbus($key) {
        lassign $at x yv
        spine $key $x {tr} $yv
    }
}
# A slice's plate spines keep clear of the array's buses, which land on the same channel.
proc clear_of {candidates taken} {
    foreach x $candidates {
        set ok 1
        foreach t $taken { if {abs($x - $t) < 1.0} { set ok 0; break } }
        if {$ok} { return $x }
    }
    error "no free place among $candidates"
}

set taken {}
foreach key [array names trimbus b*] { foreach at $trimbus($key) { lappend taken [lindex $at 0] } }
for {set bit 0} {$bit < 6} {incr bit} {
    set x [slice_x $bit]
    spine bp$bit [clear_of [lmap d {0.3 1.3 2.3 3.3 4.3 -0.5} { expr {$x + $d} }] $taken] {tr tp.b tn.b}
    spine bn$bit [clear_of [lmap d {15.1 14.1 13.1 12.1 11.1 15.9} { expr {$x + $d} }] $taken] {tr tp.b tn.b}
    spine g$bit [expr {$x + 5.2}] {tp.t tp.b tn.t tn.b}
    spine gb$bit [expr {$x + 6.9}] {tp.t tp.b tn.t tn.b}
    spine trim$bit [expr {$x + 8.6}] {tp.t tn.t}
}
foreach {half ybus} [list p [dict get $bus_y topp] n [dict get $bus_y topn]] {
    lassign $trimbus(sheet$half) xs ysheet
    vwire metal7 $xs $ybus $ysheet 2.2
    hwire metal7 $ybus $xs -100.0 2.2
    via via6 -100.0 $ybus
}

# corridors
set ybottom [expr {$yg - 0.3}]
spine vbp $corridor(vbp,l) {o2.t o3.t u2.t u4.t} $ytop
spine vbn $corridor(vbn,l) {o5.t o7.b u1.t} $ytop
spine rst $corridor(rst,l) {t1.t o3.t o4.t u3.t u4.t} $ytop
spine p2r $corridor(p2r,l) {u3.t u3.b u4.t u4.b tp.t tn.t}
foreach net {vcmo vt5 vt7} { spine $net $corridor($net,l) {tp.b tn.b g} }
spine p1 $corridor(p1,r) {o7.t u1.t} $ytop
spine p1b $corridor(p1b,r) {o8.t u2.t} $ytop
spine p2b $corridor(p2b,r) {o8.t u3.t u4.t} $ytop
spine p2 $corridor(p2,r) {o7.t u1.t}
spine vrefp $corridor(vrefp,r) [list u2.b [ladder_chan vrefp]] $ytop
spine vrefn $corridor(vrefn,r) [list u1.b [ladder_chan vrefn]] $ytop
set ends {}
foreach net {vcmi vcmo vt5 vt7} {
    lassign $decapterm($net) x y
    hwire metal5 $y $x $corridor($net,r) 0.8
    via via4 $corridor($net,r) $y
    dict set ends $net $y
}
spine vcmi $corridor(vcmi,r) [list t1.b [ladder_chan vcmi]] [list [dict get $ends vcmi] $ytop]
spine vcmo $corridor(vcmo,r) [list o7.b o8.b [ladder_chan vcmo] g] [list [dict get $ends vcmo] $ytop]
spine vt5 $corridor(vt5,r) [list [ladder_chan vt5] g] [dict get $ends vt5]
spine vt7 $corridor(vt7,r) [list [ladder_chan vt7] g] [dict get $ends vt7]

# supplies: every tap strip to its spine in the left corridor
foreach name {t1 o4 o5 o6 o7 u1 u3 tn} { strip_to $name $corridor(vss,l) }
foreach name {o2 o3 o8 u2 u4 tp} { strip_to $name $corridor(vdd,l) }
foreach side {l r} {
    set vss [list $ytop]
    foreach name {t1 o4 o5 o6 o7 u1 u3 tn} { lappend vss [ytap $name] }
    spine vss $corridor(vss,$side) {g} [expr {$side eq "l" ? $vss : [list 145.0]}] 1.0
    set vdd [list $ytop]
    foreach name {o2 o3 o8 u2 u4 tp} { lappend vdd [ytap $name] }
    spine vdd $corridor(vdd,$side) {g} [expr {$side eq "l" ? $vdd : [list 145.0]}] 1.0
}
spine vss 201.0 {g} [list 145.0] 1.0

route
tracks
check_overlaps

# Ports

foreach net {vinp vinn y1 y1b vbp vbn rst p1 p1b p2b vrefp vrefn vcmi vcmo} { port_on_spine $net top }
port_on_spine vss top
port_on_spine vdd top
foreach net {outp outn} {
    foreach s $spines {
        lassign $s name x lo hi
        if {$name eq $net && abs(abs($x) - 14) < 0.01} { tag $net metal4 $x $lo }
    }
}
for {set bit 0} {$bit < 6} {incr bit} { port_on_spine trim$bit bottom }
foreach {net chan} {vcp o3.t vcn o4.t p2 o7.t p1e t1.t p2e t1.t} { port_on_track $net $chan }
foreach net {p1eb p2eb} x {-100.0 -97.0} {
    rect metal3 $x [expr {$ybottom - 2.0}] [expr {$x + 1.0}] [expr {$ybottom - 1.0}]
    tag $net metal3 [expr {$x + 0.5}] [expr {$ybottom - 1.5}]
}

select top cell
gds write $out
puts "integ1: wrote $out, box [select bbox]"
quit -noprompt
