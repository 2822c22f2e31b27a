# Nourish-Bridge core from the kit's device generators, run by make layout

# Device sizes as in cells/*.spice; w is one finger
set bridge_p  {w 10 l 0.5 nf 40}  ;# M1, M2 (bridge.spice: w=400 nf=40)
set bridge_n  {w 10 l 0.25 nf 40} ;# M3, M4
set bridge_blocks 8               ;# instances each of M1..M4
set switch_p  {w 10 l 0.5 nf 40}  ;# M5 (output_switch.spice)
set switch_grid {3 2}             ;# rows and columns of M5 instances (six)
set diode_p   {w 10 l 0.5 nf 24}  ;# M6
set series_p  {w 10 l 0.35 nf 1}  ;# series PMOS
set pull_n    {w 10 l 0.15 nf 4}  ;# cross-coupled pull-down
set dbb_p     {w 1 l 0.35 nf 1}   ;# dbb.spice, both devices
set dbb_sink  2000                ;# dbb.spice: total length of its res_high_po_0p35 from well to vss, if any
set c1_unit   {w 28.87 l 28.87}   ;# C1 units, gate to boot
set c1_units  {6 3}               ;# columns, rows
set hold_unit {w 28.87 l 28.87}   ;# boot hold units, boot to ground
set hold_units {6 3}
set i6_length 1000                ;# I6 string: res_high_po_0p35, total length (10 x 100 um)
set i6_segs   40                  ;# drawn in this many equal segments
# Detector (detector.spice): the divider in equal units of one resistor
set div_res   sky130_fd_pr__res_high_po_0p35
set div_unit  10                  ;# length of a unit
set div_r1    4                   ;# units of R1, vout to tap
set div_r2    57                  ;# units of R2, tap to vss
set div_short 42                  ;# units of R2 above vss that M8 shorts while cross is high
set short_n   {w 4 l 0.35 nf 1}   ;# M8
set rf_length 185                 ;# gate filter resistor, tap to gate (0p35)
set cf_unit   {w 30 l 30}         ;# gate filter MIM, gate to vss
set threshold_n {w 4 l 4 nf 1}    ;# M9
set r4_length 410                 ;# R4, vout to drive (0p35)
set sense_p   {w 8 l 1 nf 2}      ;# M7 (w=16 l=1) in two fingers, drawn with a dummy finger each side
set r3a_length 200                ;# R3a, det to load (0p35)
set r3b_length 120                ;# R3b, load to vss (0p35)
set hyst_n    {w 2 l 0.35 nf 1}   ;# M8b
set seg_max   28                  ;# longest resistor segment in the detector's row

# Layout choices in um
set bus 2.4       ;# height of a bus between block rows
set gap 2.0       ;# between the guard rings of neighbouring block columns, for a gate spine
set spine 1.0     ;# width of a gate spine (m1)
set header 10.0   ;# height of the vss and vx headers (m4 + m5, and m3 under vx)
set rf_header 13.0   ;# of the rf_p and rf_n headers
set vout_header 20.0 ;# of the vout header (m3 to m5)
set gateline 2.0  ;# width of a gate line (m2)

# Sheet resistance (ohm/sq) and resistance a cut (ohm) at the typical and the high-resistance
# corner, from the extract section of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, variants ()
# and (hrhc); licon_p and licon_n are diffusion contacts on p+ and n+
array set sheets {
    typical {m1 0.125 m2 0.125 m3 0.047 m4 0.047 m5 0.029}
    high    {m1 0.145 m2 0.145 m3 0.056 m4 0.056 m5 0.036}
}
array set cutsat {
    typical {licon_p 585 licon_n 185 mcon 9.3 via1 4.5 via2 3.41 via3 3.41 via4 0.38}
    high    {licon_p 840 licon_n 280 mcon 23 via1 15 via2 8 via3 8 via4 0.891}
}

# ---------------------------------------------------------------- helpers
proc g {x} { return [expr {int(round($x * 200.0))}] }   ;# um to Magic's 5 nm units
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}
# metals lo..hi over a rectangle, joined by vias inside it
proc stack {lo hi x1 y1 x2 y2} {
    set metals {li m1 m2 m3 m4 m5}
    set vias {mcon via1 via2 via3 via4}
    for {set k $lo} {$k <= $hi} {incr k} { rect [lindex $metals $k] $x1 $y1 $x2 $y2 }
    for {set k $lo} {$k < $hi} {incr k} {
        set e [expr {$k == 4 ? 0.13 : 0.06}]
        rect [lindex $vias $k] [expr {min($x1,$x2) + $e}] [expr {min($y1,$y2) + $e}] [expr {max($x1,$x2) - $e}] [expr {max($y1,$y2) - $e}]
    }
}
# one kit device, generated once by magic::gencell in a scratch cell; returns its cell name
proc gen {device pars} {
    global made
    set key "$device $pars"
    if {![info exists made($key)]} {
        load scratch_gen
        box values 0 0 0 0
        set inst gen[array size made]
        magic::gencell sky130::$device $inst {*}$pars
        set made($key) [instance list celldef $inst]
        load core
    }
    return $made($key)
}
# device groups for layout/taps.py, which measures each group's distance to the substrate taps
set groups {}
proc groupbox {name x1 y1 x2 y2} { lappend ::groups [list $x1 $y1 $x2 $y2 $name] }
# place a generated cell with its origin at (x, y)
proc put {cell x y} {
    set bb [cellname list property $cell FIXED_BBOX]
    set px [expr {[g $x] + [lindex $bb 0]}]
    set py [expr {[g $y] + [lindex $bb 1]}]
    box values $px $py $px $py
    getcell $cell
}
proc bbox {cell} {
    set bb [cellname list property $cell FIXED_BBOX]
    return [list [expr {[lindex $bb 0] / 200.0}] [expr {[lindex $bb 1] / 200.0}] [expr {[lindex $bb 2] / 200.0}] [expr {[lindex $bb 3] / 200.0}]]
}
proc pin {name layer x y} {
    box values [g [expr {$x - 0.1}]] [g [expr {$y - 0.1}]] [g [expr {$x + 0.1}]] [g [expr {$y + 0.1}]]
    label $name c $layer
}
# guard ring on the centre line of a rectangle: kind n (n-well with its tap ring) or p (substrate tap
# ring); the sides listed in strap get mcon and m1
proc ring {kind x1 y1 x2 y2 strap} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    if {$kind eq "n"} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
    foreach side $strap { ringside $side $x1 $y1 $x2 $y2 }
}
# mcon and m1 along one side of a ring whose centre line is the rectangle
proc ringside {side x1 y1 x2 y2} {
    switch $side {
        s { box values [g [expr {$x1 + 0.4}]] [g [expr {$y1 - 0.085}]] [g [expr {$x2 - 0.4}]] [g [expr {$y1 + 0.085}]] }
        n { box values [g [expr {$x1 + 0.4}]] [g [expr {$y2 - 0.085}]] [g [expr {$x2 - 0.4}]] [g [expr {$y2 + 0.085}]] }
        w { box values [g [expr {$x1 - 0.085}]] [g [expr {$y1 + 0.4}]] [g [expr {$x1 + 0.085}]] [g [expr {$y2 - 0.4}]] }
        e { box values [g [expr {$x2 - 0.085}]] [g [expr {$y1 + 0.4}]] [g [expr {$x2 + 0.085}]] [g [expr {$y2 - 0.4}]] }
    }
    sky130::mcon_draw
}
# finger pitch of a generated MOS cell: its ring's centre line is 0.57 um out of the outer columns
proc pitch {cell nf} {
    lassign [bbox $cell] x1 y1 x2 y2
    return [expr {($x2 - $x1 - 1.14) / $nf}]
}
# Wire one multi-finger device at (cx, cy): m1 + via1 + m2 on each source/drain column, the even
# columns to y = ya, the odd ones to y = yb (or as the list odd says, 1 for yb); m1 gate bars above
# and below the fingers from xl to xr.
proc fingers {cx cy w nf p ya yb xl xr {odd {}}} {
    set sw [expr {max(0.26, $p - 0.3)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $p}]
        rect m1 [expr {$x - 0.13}] [expr {$cy - $w / 2.0}] [expr {$x + 0.13}] [expr {$cy + $w / 2.0}]
        rect via1 [expr {$x - 0.13}] [expr {$cy - $w / 2.0 + 0.06}] [expr {$x + 0.13}] [expr {$cy + $w / 2.0 - 0.06}]
        set to [expr {($odd eq {} ? $k % 2 : [lindex $odd $k]) ? $yb : $ya}]
        set from [expr {$to > $cy ? $cy - $w / 2.0 : $cy + $w / 2.0}]
        rect m2 [expr {$x - $sw / 2}] $from [expr {$x + $sw / 2}] $to
    }
    if {$xl == $xr} return
    foreach s {1 -1} {
        rect m1 $xl [expr {$cy + $s * ($w / 2.0 + 0.16)}] $xr [expr {$cy + $s * ($w / 2.0 + 0.435)}]
    }
}
# A group: rows x cols blocks of one device. (x0, y0) is the lower left of its bottom bus. The even
# columns of each block carry net a, the odd ones net b; the m4 straps of net a run to y = ya, those
# of b to y = yb, and all of them down to y0 - low. mirror 1 starts the straps from the right. With
# tie a or b, each block's own substrate ring gets the generator's contacts and m1 on the side under
# a bus of that net, and via1 up into the bus. Returns the group's geometry.
proc group {device pars rows cols x0 y0 ya yb low mirror {tie {}}} {
    global bus gap spine
    set cell [gen $device $pars]
    set w [dict get $pars w]
    set nf [dict get $pars nf]
    lassign [bbox $cell] bx1 by1 bx2 by2
    set p [pitch $cell $nf]
    set px [expr {$bx2 - $bx1 + $gap}]
    set py [expr {$w + 0.6 + $bus}]
    set x1 [expr {$x0 + $cols * $px + $spine}]
    set top [expr {$y0 + $rows * $py + $bus}]
    for {set b 0} {$b <= $rows} {incr b} {
        stack 2 3 $x0 [expr {$y0 + $b * $py}] $x1 [expr {$y0 + $b * $py + $bus}]
    }
    for {set r 0} {$r < $rows} {incr r} {
        set cy [expr {$y0 + $bus + 0.3 + $w / 2.0 + $r * $py}]
        set up [expr {$y0 + ($r + 1) * $py + $bus / 2.0}]
        set down [expr {$y0 + $r * $py + $bus / 2.0}]
        if {$r % 2} { lassign [list $down $up] up down }
        set rcell $cell
        if {$tie ne {}} {
            set below [expr {($r % 2 == 1) == ($tie eq "a")}]
            set rcell [gen $device [dict merge $pars [list [expr {$below ? "viagb" : "viagt"}] 100]]]
            set yt [expr {$below ? $cy + $by1 : $cy + $by2}]
        }
        for {set c 0} {$c < $cols} {incr c} {
            set sl [expr {$x0 + $spine / 2.0 + $c * $px}]
            put $rcell [expr {$sl + $px / 2.0}] $cy
            fingers [expr {$sl + $px / 2.0}] $cy $w $nf $p $up $down $sl [expr {$sl + $px}]
            if {$tie ne {}} {
                stack 1 2 [expr {$sl + $px / 2.0 + $bx1 + 0.5}] [expr {$yt - 0.19}] [expr {$sl + $px / 2.0 + $bx2 - 0.5}] [expr {$yt + 0.19}]
            }
        }
    }
    set spines {}
    for {set c 0} {$c <= $cols} {incr c} {
        rect m1 [expr {$x0 + $c * $px}] $y0 [expr {$x0 + $c * $px + $spine}] $top
        lappend spines [expr {$x0 + $c * $px}]
    }
    # straps, alternating a and b; bus k carries a when k is odd
    set n [expr {max(2, 2 * int(round(($x1 - $x0) / 12.0)))}]
    set ws [expr {floor((($x1 - $x0) - ($n - 1) * 0.4) / $n * 100) / 100.0}]
    set straps {}
    for {set i 0} {$i < $n} {incr i} {
        set sx [expr {$mirror ? $x1 - ($i + 1) * $ws - $i * 0.4 : $x0 + $i * ($ws + 0.4)}]
        set isa [expr {$i % 2 == 0}]
        set yend [expr {$isa ? $ya : $yb}]
        rect m4 $sx [expr {min($y0 - $low, $yend)}] [expr {$sx + $ws}] [expr {max($top, $yend)}]
        for {set b 0} {$b <= $rows} {incr b} {
            if {($b % 2 == 1) == $isa} {
                set yb0 [expr {$y0 + $b * $py}]
                rect via3 [expr {$sx + 0.06}] [expr {$yb0 + 0.06}] [expr {$sx + $ws - 0.06}] [expr {$yb0 + $bus - 0.06}]
            }
        }
        lappend straps [list [expr {$isa ? "a" : "b"}] $sx [expr {$sx + $ws}]]
    }
    return [dict create x0 $x0 y0 $y0 x1 $x1 top $top w $w nf $nf p $p rows $rows cols $cols py $py px $px straps $straps spines $spines ws $ws \
        kind [expr {[string match *pfet* $device] ? "p" : "n"}]]
}

# ---------------------------------------------------------------- floorplan
# From the bottom: vss header; M3 | M4 (nfet), well sinks beside; rf_p | rf_n headers with
# the gate lines; M1 | M2 (pfet, wells well_p, well_n); vx header; M5 (well_switch), its sink on the
# left, M6, series PMOS, pull-down and I6 on the right; vout header; C1; boot hold; detector row.
# Each device group is a grid of blocks, one block an instance of cells/*.spice. In a block the
# source/drain columns alternate between two nets: m1 and m2 on every column, the columns of one
# net running up to a bus and the others down to the next. Buses are m2 + m3, rows share them.
# Vertical m4 straps over the group take each net's buses to its header (m4 + m5).
load core
snap internal
set pcell [gen sky130_fd_pr__pfet_01v8_lvt $bridge_p]
set ncell [gen sky130_fd_pr__nfet_01v8_lvt $bridge_n]
set rows [expr {$bridge_blocks / 2}]
# group sizes (without rings)
proc span {cell cols} { global gap spine; lassign [bbox $cell] a b c d; return [expr {$cols * ($c - $a + $gap) + $spine}] }
proc height {pars rows} { global bus; return [expr {$rows * ([dict get $pars w] + 0.6 + $bus) + $bus}] }
set wp [span $pcell 2]
set wn [span $ncell 2]
set hb [height $bridge_p $rows]
set mid 4.0                                  ;# from the centre line to the inner spine of a bridge group
set width 198.0                              ;# set by the capacitor arrays, 6 units of 31.93 um
set xc [expr {$width / 2}]                   ;# centre line of the bridge and of M5
set dbbrow 4.0                               ;# room for the body-bias devices inside a well

# y of each row, from the bottom
set vss_y0 0.0
set vss_y1 $header
set n_y0 [expr {$vss_y1 + 1.5}]
set n_top [expr {$n_y0 + $hb}]
set rf_y0 [expr {$n_top + 2.0}]
set rf_y1 [expr {$rf_y0 + $rf_header}]
set p_y0 [expr {$rf_y1 + 3.5 + $dbbrow}]
set p_top [expr {$p_y0 + $hb}]
set vx_y0 [expr {$p_top + 3.5}]
set vx_y1 [expr {$vx_y0 + $header}]

# ---------------------------------------------------------------- bridge
# M1 (left) and M2 (right) mirror each other about x = xc, and so do M3 and M4.
set m1 [group sky130_fd_pr__pfet_01v8_lvt $bridge_p $rows 2 [expr {$xc - $mid - $wp}] $p_y0 $rf_y0 $vx_y1 $dbbrow 0]
set m2 [group sky130_fd_pr__pfet_01v8_lvt $bridge_p $rows 2 [expr {$xc + $mid}] $p_y0 $rf_y0 $vx_y1 $dbbrow 1]
set m3 [group sky130_fd_pr__nfet_01v8_lvt $bridge_n $rows 2 [expr {$xc - $mid - $wn}] $n_y0 $rf_y1 $vss_y0 0 0 b]
set m4 [group sky130_fd_pr__nfet_01v8_lvt $bridge_n $rows 2 [expr {$xc + $mid}] $n_y0 $rf_y1 $vss_y0 0 1 b]

# rings: each pfet group in its own n-well with an n-tap ring, and a substrate ring around every group;
# the side crossed by the gate spines keeps its rings without m1
proc rings {grp well gateside} {
    set x0 [dict get $grp x0]; set x1 [dict get $grp x1]; set top [dict get $grp top]
    set y0 [expr {[dict get $grp y0] - ($well ? $::dbbrow : 0)}]
    set sides [lsearch -all -inline -not {n s e w} $gateside]
    if {$well} { ring n [expr {$x0 - 1.2}] [expr {$y0 - 1.2}] [expr {$x1 + 1.2}] [expr {$top + 1.2}] $sides }
    ring p [expr {$x0 - 2.5}] [expr {$y0 - 2.5}] [expr {$x1 + 2.5}] [expr {$top + 2.5}] $sides
    return [list [expr {$x0 - 2.8}] [expr {$y0 - 2.8}] [expr {$x1 + 2.8}] [expr {$top + 2.8}]]
}
groupbox M1/M2 {*}[rings $m1 1 s]
groupbox M1/M2 {*}[rings $m2 1 s]
groupbox M3/M4 {*}[rings $m3 0 n]
groupbox M3/M4 {*}[rings $m4 0 n]

# headers
stack 4 5 0 $vss_y0 $width $vss_y1
stack 4 5 0 $rf_y0 [expr {$xc - 0.8}] $rf_y1
stack 4 5 [expr {$xc + 0.8}] $rf_y0 $width $rf_y1
stack 4 5 0 $vx_y0 $width $vx_y1
stack 3 4 3.5 $vx_y0 [expr {$width - 3.5}] $vx_y1
# substrate rings of M3 and M4 to the vss header
foreach grp [list $m3 $m4] {
    stack 1 4 [expr {[dict get $grp x0] - 2.1}] [expr {$n_y0 - 3.1}] [expr {[dict get $grp x1] + 2.1}] [expr {$n_y0 - 1.9}]
}
# vss line on m3 up the centre, tied to the inner sides of the four substrate rings
stack 3 4 [expr {$xc - 1.5}] [expr {$vss_y0 + 1.0}] [expr {$xc + 1.5}] [expr {$vss_y1 - 1.0}]
rect m3 [expr {$xc - 1.5}] [expr {$vss_y0 + 1.0}] [expr {$xc + 1.5}] [expr {$p_top + 2.0}]
foreach {ya yb} [list [expr {$n_y0 + 2}] [expr {$n_top - 2}] [expr {$p_y0 - 2}] [expr {$p_top - 2}]] {
    for {set y $ya} {$y < $yb} {set y [expr {$y + 12.0}]} {
        stack 1 3 [expr {$xc - 1.615}] $y [expr {$xc - 0.9}] [expr {$y + 2.0}]
        stack 1 3 [expr {$xc + 0.9}] $y [expr {$xc + 1.615}] [expr {$y + 2.0}]
    }
}

# gate lines in the channel: rf_n to the gates of M1 and M3, rf_p to those of M2 and M4
set gl_n [expr {$rf_y0 + 1.5}]
set gl_p [expr {$rf_y0 + 4.5}]
set gl_x0 [expr {min([dict get $m1 x0], [dict get $m3 x0])}]
set gl_x1 [expr {max([dict get $m2 x1], [dict get $m4 x1])}]
rect m2 $gl_x0 $gl_n $gl_x1 [expr {$gl_n + $gateline}]
rect m2 $gl_x0 $gl_p $gl_x1 [expr {$gl_p + $gateline}]
stack 2 4 [expr {$gl_x1 - 3.0}] $gl_n $gl_x1 [expr {$gl_n + $gateline}]
stack 2 4 $gl_x0 $gl_p [expr {$gl_x0 + 3.0}] [expr {$gl_p + $gateline}]
foreach {grp line} [list $m1 $gl_n $m3 $gl_n $m2 $gl_p $m4 $gl_p] {
    set y [expr {[dict get $grp y0] > $rf_y0 ? [dict get $grp y0] : [dict get $grp top]}]
    foreach sx [dict get $grp spines] {
        rect m1 $sx $y [expr {$sx + $spine}] $line
        rect m1 $sx $line [expr {$sx + $spine}] [expr {$line + $gateline}]
        rect via1 [expr {$sx + 0.06}] [expr {$line + 0.06}] [expr {$sx + $spine - 0.06}] [expr {$line + $gateline - 0.06}]
    }
}

# body-bias pair of a pfet group, in the group's bottom row: one two-finger device, the well in the
# middle column; the outer columns and the opposite gates go to the a and b straps above, by stacks
# at its sides; mirror puts a on the right. The middle column joins the n-tap ring below with m2.
proc dbb {grp mirror} {
    global dbb_p dbbrow
    set cell [gen sky130_fd_pr__pfet_01v8_lvt [dict replace $dbb_p nf 2]]
    set p [pitch $cell 2]
    set w [dict get $dbb_p w]
    set s [expr {$mirror ? 1 : -1}]                     ;# side of net a
    set strap [lindex [dict get $grp straps] 0]         ;# the first a strap; a b strap follows it
    set x [expr {$mirror ? [lindex $strap 1] - 0.2 : [lindex $strap 2] + 0.2}]
    set y [expr {[dict get $grp y0] - $dbbrow / 2.0}]
    put $cell $x $y
    groupbox "body-bias cells" [expr {$x - 3.0}] [expr {$y - $dbbrow / 2.0 - 2.8}] [expr {$x + 3.0}] [expr {$y + 2.0}]
    foreach k {-1 0 1} {
        set cx [expr {$x + $k * $p}]
        rect m1 [expr {$cx - 0.13}] [expr {$y - $w / 2.0}] [expr {$cx + 0.13}] [expr {$y + $w / 2.0}]
    }
    # stacks to the straps: a on side s, b on the other
    foreach side [list $s [expr {-$s}]] lo {-0.4 -1.3} hi {1.3 0.4} {
        stack 1 4 [expr {$x + $side * 1.4}] [expr {$y + $lo}] [expr {$x + $side * 2.2}] [expr {$y + $hi}]
        rect m1 [expr {$x + $side * $p}] [expr {$y - 0.2}] [expr {$x + $side * 1.4}] [expr {$y + 0.2}]
    }
    # gate next to the a column to b (bottom contact), the other to a (top contact)
    set ga [expr {$x - $s * $p / 2.0}]
    set gb [expr {$x + $s * $p / 2.0}]
    rect m1 [expr {$ga - 0.155}] [expr {$y + 0.7}] [expr {$ga + 0.155}] [expr {$y + 1.3}]
    rect m1 [expr {$ga - 0.155}] [expr {$y + 1.1}] [expr {$x + $s * 1.4}] [expr {$y + 1.3}]
    rect m1 [expr {$gb - 0.155}] [expr {$y - 1.3}] [expr {$gb + 0.155}] [expr {$y - 0.7}]
    rect m1 [expr {$gb - 0.155}] [expr {$y - 1.3}] [expr {$x - $s * 1.4}] [expr {$y - 1.1}]
    # the unused contacts, widened to the minimum m1 area
    rect m1 [expr {$ga - 0.23}] [expr {$y - 0.935}] [expr {$ga + 0.23}] [expr {$y - 0.705}]
    rect m1 [expr {$gb - 0.23}] [expr {$y + 0.705}] [expr {$gb + 0.23}] [expr {$y + 0.935}]
    # well: middle column down to the n-tap ring
    set yr [expr {[dict get $grp y0] - $dbbrow - 1.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $w / 2.0 + 0.06}] [expr {$x + 0.13}] [expr {$y + $w / 2.0 - 0.06}]
    rect m2 [expr {$x - 0.2}] [expr {$yr - 0.3}] [expr {$x + 0.2}] [expr {$y + $w / 2.0}]
    box values [g [expr {$x - 1.0}]] [g [expr {$yr - 0.085}]] [g [expr {$x + 1.0}]] [g [expr {$yr + 0.085}]]
    sky130::mcon_draw
    rect m1 [expr {$x - 0.3}] [expr {$yr - 0.3}] [expr {$x + 0.3}] [expr {$yr + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$yr - 0.13}] [expr {$x + 0.13}] [expr {$yr + 0.13}]
}
dbb $m1 0
dbb $m2 1

# ---------------------------------------------------------------- output switch row
set scell [gen sky130_fd_pr__pfet_01v8_lvt $switch_p]
lassign $switch_grid srows scols
set ws5 [span $scell $scols]
set s_y0 [expr {$vx_y1 + 3.5 + $dbbrow}]
set s_top [expr {$s_y0 + [height $switch_p $srows]}]
set vout_y0 [expr {$s_top + 3.5}]
set vout_y1 [expr {$vout_y0 + $vout_header}]
# vout on the odd buses, so that its top bus lies under the vout header
set m5 [group sky130_fd_pr__pfet_01v8_lvt $switch_p $srows $scols [expr {$xc - $ws5 / 2}] $s_y0 $vout_y1 $vx_y0 $dbbrow 0]
groupbox M5 {*}[rings $m5 1 n]
# its substrate ring to the vss edge line on the left, by m2 across the sink's zone
set y5 [expr {$s_y0 + 0.5 * [dict get $m5 py]}]
set x5 [expr {[dict get $m5 x0] - 2.5}]
stack 1 2 [expr {$x5 - 0.19}] [expr {$y5 - 0.4}] [expr {$x5 + 0.19}] [expr {$y5 + 0.4}]
rect m2 0.5 [expr {$y5 - 0.3}] [expr {$x5 + 0.19}] [expr {$y5 + 0.3}]
stack 2 3 0.5 [expr {$y5 - 0.3}] 2.5 [expr {$y5 + 0.3}]
dbb $m5 0
set zone [expr {[dict get $m5 x1] + 4.0}]     ;# left edge of the zone right of M5
stack 4 5 0 $vout_y0 [expr {$zone + 8.0}] $vout_y1
stack 3 4 3.5 $vout_y0 [expr {$zone + 8.0}] $vout_y1          ;# clear of the vss edge line
# gate line of M5 under the vout header, out to the zone on the right
set gl_s [expr {$vout_y0 + 1.5}]
rect m2 [dict get $m5 x0] $gl_s [expr {$zone + 6.0}] [expr {$gl_s + $gateline}]
foreach sx [dict get $m5 spines] {
    rect m1 $sx [dict get $m5 top] [expr {$sx + $spine}] [expr {$gl_s + $gateline}]
    rect via1 [expr {$sx + 0.06}] [expr {$gl_s + 0.06}] [expr {$sx + $spine - 0.06}] [expr {$gl_s + $gateline - 0.06}]
}

# ---------------------------------------------------------------- M6, series PMOS and pull-down (zone right of M5)
# One row: M6 and the series PMOS share an n-well on vout; the pull-down sits right of it. Each device's
# even columns go to a bus above it, the odd ones to a bus below: M6 gate (its drain) above and
# diode_source below, the series PMOS boot above and diode_source below, the pull-down gate above and
# vss below. The cross gates of the series PMOS and the pull-down share their gate bars.
set c6 [gen sky130_fd_pr__pfet_01v8_lvt $diode_p]
set cs [gen sky130_fd_pr__pfet_01v8_lvt $series_p]
set cp [gen sky130_fd_pr__nfet_01v8_lvt [dict merge $pull_n {viagb 100}]]   ;# ring contacts under the vss bus
set w6 [dict get $diode_p w]
set yd [expr {$vx_y1 + 5.0 + $w6 / 2.0 + 2.1}]            ;# centre line of the row
set bt [expr {$yd + $w6 / 2.0 + 0.3}]                       ;# buses: above bt..bt+1, below bb-1..bb
set bb [expr {$yd - $w6 / 2.0 - 0.3}]
lassign [bbox $c6] a b c d; set b6 [expr {$c - $a}]
lassign [bbox $cs] a b c d; set bs [expr {$c - $a}]
lassign [bbox $cp] a b c d; set bp [expr {$c - $a}]
set x6 [expr {$zone + 2.5 + 1.2 + 1.0 + $b6 / 2.0}]
set xs [expr {$x6 + $b6 / 2.0 + 1.0 + $bs / 2.0}]
set xp [expr {$xs + $bs / 2.0 + 1.2 + 2.5 + 2.5 + $bp / 2.0}]
put $c6 $x6 $yd
put $cs $xs $yd
put $cp $xp $yd
fingers $x6 $yd $w6 [dict get $diode_p nf] [pitch $c6 [dict get $diode_p nf]] [expr {$bt + 0.5}] [expr {$bb - 0.5}] [expr {$x6 - $b6 / 2.0 - 0.8}] [expr {$x6 + $b6 / 2.0 - 0.3}]
fingers $xs $yd $w6 1 [pitch $cs 1] [expr {$bt + 0.5}] [expr {$bb - 0.5}] [expr {$xs - $bs / 2.0 + 0.1}] [expr {$xp + $bp / 2.0 + 0.3}]
fingers $xp $yd $w6 [dict get $pull_n nf] [pitch $cp [dict get $pull_n nf]] [expr {$bt + 0.5}] [expr {$bb - 0.5}] [expr {$xs - $bs / 2.0 + 0.1}] [expr {$xp + $bp / 2.0 + 0.3}]
# M6 is diode connected: its gate bars join on the left and rise to its drain bus
set xl6 [expr {$x6 - $b6 / 2.0 - 0.8}]
rect m1 $xl6 [expr {$bb - 0.435}] [expr {$xl6 + 0.5}] [expr {$bt + 1.0}]
stack 1 2 $xl6 $bt [expr {$xl6 + 0.5}] [expr {$bt + 1.0}]
stack 2 3 $xl6 $bt [expr {$x6 + $b6 / 2.0}] [expr {$bt + 1.0}]      ;# gate
stack 2 3 $xl6 [expr {$bb - 1.0}] [expr {$xs + $bs / 2.0}] $bb       ;# diode_source
rect m2 [expr {$x6 + $b6 / 2.0 + 0.4}] $bt [expr {$xs + $bs / 2.0}] [expr {$bt + 1.0}]  ;# boot
stack 2 3 [expr {$xp - $bp / 2.0}] $bt [expr {$xp + $bp / 2.0}] [expr {$bt + 1.0}]      ;# gate
stack 2 3 [expr {$xp - $bp / 2.0}] [expr {$bb - 1.0}] [expr {$width - 0.5}] $bb         ;# vss, on to the edge line
ring n [expr {$x6 - $b6 / 2.0 - 2.2}] [expr {$bb - 2.3}] [expr {$xs + $bs / 2.0 + 1.2}] [expr {$bt + 2.3}] {n s w}
ring p [expr {$x6 - $b6 / 2.0 - 3.5}] [expr {$bb - 3.6}] [expr {$xs + $bs / 2.0 + 2.5}] [expr {$bt + 3.6}] {n s w}
ring p [expr {$xp - $bp / 2.0 - 1.2}] [expr {$bb - 2.3}] [expr {$xp + $bp / 2.0 + 1.2}] [expr {$bt + 2.3}] {n s}
# substrate rings to vss: the pull-down's own ring up into its vss bus, its outer ring by m2 down from
# that bus, and the ring of M6 and the series PMOS by m1 over to the outer ring's south side
lassign [bbox $cp] a b c d
stack 1 2 [expr {$xp + $a + 0.5}] [expr {$yd + $b - 0.19}] [expr {$xp + $c - 0.5}] [expr {$yd + $b + 0.19}]
rect m2 [expr {$xp - $bp / 2.0}] [expr {$bb - 2.5}] [expr {$xp + $bp / 2.0}] [expr {$bb - 1.0}]
stack 1 2 [expr {$xp - $bp / 2.0}] [expr {$bb - 2.5}] [expr {$xp + $bp / 2.0}] [expr {$bb - 2.1}]
set xj [expr {$xs + $bs / 2.0 + 3.75}]
rect m1 [expr {$xs + $bs / 2.0 + 1.5}] [expr {$bb - 3.75}] [expr {$xj + 0.15}] [expr {$bb - 3.45}]
rect m1 [expr {$xj - 0.15}] [expr {$bb - 3.75}] [expr {$xj + 0.15}] [expr {$bb - 2.15}]
rect m1 [expr {$xj - 0.15}] [expr {$bb - 2.45}] [expr {$xp - $bp / 2.0}] [expr {$bb - 2.15}]
groupbox "M6 and series PMOS" [expr {$x6 - $b6 / 2.0 - 3.8}] [expr {$bb - 3.9}] [expr {$xs + $bs / 2.0 + 2.8}] [expr {$bt + 3.9}]
groupbox "cross pull-down" [expr {$xp - $bp / 2.0 - 1.5}] [expr {$bb - 2.6}] [expr {$xp + $bp / 2.0 + 1.5}] [expr {$bt + 2.6}]
# cross: the gate bars of the series PMOS and the pull-down, joined right of the pull-down, out to the edge
set xr [expr {$xp + $bp / 2.0}]
foreach s {1 -1} {
    rect m1 $xr [expr {$yd + $s * ($w6 / 2.0 + 0.16)}] [expr {$xr + 2.0}] [expr {$yd + $s * ($w6 / 2.0 + 0.435)}]
}
rect m1 [expr {$xr + 1.5}] [expr {$yd - $w6 / 2.0 - 0.435}] [expr {$xr + 2.0}] [expr {$yd + $w6 / 2.0 + 0.435}]
rect m1 $xr [expr {$yd + $w6 / 2.0 + 0.16}] $width [expr {$yd + $w6 / 2.0 + 0.435}]
set cross_y [expr {$yd + $w6 / 2.0 + 0.3}]
# vout: the n-tap ring of the M6 well up to the vout header
stack 1 4 [expr {$x6 - $b6 / 2.0 - 1.8}] [expr {$bt + 1.9}] [expr {$x6 - $b6 / 2.0 - 0.3}] [expr {$bt + 2.9}]
rect m4 [expr {$x6 - $b6 / 2.0 - 1.8}] [expr {$bt + 1.9}] [expr {$zone + 7.5}] [expr {$bt + 2.9}]
rect m4 [expr {$zone + 5.5}] [expr {$bt + 1.9}] [expr {$zone + 7.5}] $vout_y0

# ---------------------------------------------------------------- I6 string, above them
# A resistor of total length in n equal segments of one array, joined end to end by m1; the array's
# lower left at (x, y), which is also the lower left of its substrate ring's centre line. Returns the
# centres of the free end contacts of its first and last segments, the cell's upper right and the
# ring's centre line.
proc chain {device total n x y} {
    set cell [gen $device [list l [expr {$total / double($n)}] nx $n]]
    lassign [bbox $cell] a b c d
    set xm [expr {$x - $a}]; set ym [expr {$y - $b}]
    put $cell $xm $ym
    set pitch [expr {($c - $a - 0.65) / $n}]      ;# the generator's segment pitch
    set half [expr {$total / double($n) / 2.0 + 1.0}]
    set hw [expr {$pitch - 0.58 > 0.3 ? ($pitch - 0.58) / 2.0 : 0.125}]
    for {set k 0} {$k < $n - 1} {incr k} {
        set xk [expr {$xm + ($k - ($n - 1) / 2.0) * $pitch}]
        set yk [expr {$k % 2 ? $ym + $half : $ym - $half}]
        rect m1 [expr {$xk - $hw}] [expr {$yk - 0.3}] [expr {$xk + $pitch + $hw}] [expr {$yk + 0.3}]
    }
    set xf [expr {$xm - ($n - 1) / 2.0 * $pitch}]
    set xl [expr {$xm + ($n - 1) / 2.0 * $pitch}]
    return [list $xf [expr {$ym + $half}] $xl [expr {$n % 2 ? $ym - $half : $ym + $half}] $c $d \
        $x $y [expr {$x + $c - $a}] [expr {$y + $d - $b}]]
}
lassign [chain sky130_fd_pr__res_high_po_0p35 $i6_length $i6_segs [expr {$zone + 1.0}] [expr {$bt + 4.6}]] xf yf xl yl - - rx1 ry1 rx2 ry2
ringside e $rx1 $ry1 $rx2 $ry2                       ;# crossed by the vss end below
# first segment's top to the gate line, last one's top to the vss edge line
rect m1 [expr {$xf - 0.125}] $yf [expr {$xf + 0.125}] [expr {$gl_s + 0.5}]
stack 1 2 [expr {$xf - 0.4}] [expr {$gl_s + 0.2}] [expr {$xf + 0.4}] [expr {$gl_s + 1.0}]
rect m1 [expr {$xl - 0.125}] [expr {$yl - 0.3}] [expr {$width - 0.5}] [expr {$yl + 0.3}]
stack 1 3 [expr {$width - 2.5}] [expr {$yl - 0.3}] [expr {$width - 0.5}] [expr {$yl + 0.3}]
# the drain buses of M6 and of the pull-down up to the gate line
set gl_end [expr {$xp + $bp / 2.0}]
foreach xg [list [expr {$x6 + $b6 / 2.0 - 1.0}] [expr {$xp - $bp / 2.0}]] {
    rect m2 $xg $bt [expr {$xg + 1.0}] [expr {$gl_s + $gateline}]
}

# ---------------------------------------------------------------- C1 and the boot hold
# Arrays of the kit's MIM units, C1 above the vout header and the hold above it. The generator joins
# the top plates of each column by m4 bars that end past the array; m4 strips above and below join the
# columns. The bottom plates are joined by m3 over the whole array.
proc mim {unit units xm ym} {
    lassign $units nx ny
    set cell [gen sky130_fd_pr__cap_mim_m3_1 [concat $unit [list nx $nx ny $ny bconnect 0]]]
    put $cell $xm $ym
    set l [dict get $unit l]
    set w [dict get $unit w]
    set hx [expr {$nx * ($l + 3.06) / 2.0 - 0.6}]
    set hy [expr {$ny * ($w + 1.6) / 2.0 - 0.6}]
    rect m3 [expr {$xm - $hx}] [expr {$ym - $hy}] [expr {$xm + $hx}] [expr {$ym + $hy}]
    foreach s {1 -1} {
        rect m4 [expr {$xm - $hx}] [expr {$ym + $s * ($hy + 0.35)}] [expr {$xm + $hx}] [expr {$ym + $s * ($hy + 2.35)}]
    }
    return [list [expr {$xm - $hx}] [expr {$ym - $hy}] [expr {$xm + $hx}] [expr {$ym + $hy}]]
}
set c1_y0 [expr {$vout_y1 + 3.0}]
set c1 [mim $c1_unit $c1_units $xc [expr {$c1_y0 + [lindex $c1_units 1] * ([dict get $c1_unit w] + 1.6) / 2.0 - 0.6 + 2.35}]]
set cb_y0 [expr {[lindex $c1 3] + 5.3}]
set cb [mim $hold_unit $hold_units $xc [expr {$cb_y0 + [lindex $hold_units 1] * ([dict get $hold_unit w] + 1.6) / 2.0 - 0.6}]]
set top_y [expr {[lindex $cb 3] + 3.0}]
# boot: the bottom plates of C1 up to the lower strip of the hold, and down to the series PMOS
set yb1 [expr {[lindex $cb 1] - 2.35}]
rect m3 [lindex $c1 0] [lindex $c1 3] [lindex $c1 2] [expr {[lindex $cb 1] - 1.2}]
rect via3 [expr {[lindex $c1 0] + 0.06}] [expr {$yb1 + 0.06}] [expr {[lindex $c1 2] - 0.06}] [expr {[lindex $cb 1] - 1.35}]
rect m3 [expr {$xs - 0.2}] $bt [expr {$xs + 1.2}] [lindex $c1 1]
rect via2 [expr {$xs - 0.14}] [expr {$bt + 0.06}] [expr {$xs + 0.4}] [expr {$bt + 0.94}]
# gate: the gate line up to the lower strip of C1
stack 2 4 [expr {$zone + 9.0}] $gl_s [expr {$zone + 12.0}] [expr {$gl_s + $gateline}]
rect m2 [dict get $m5 x0] $gl_s $gl_end [expr {$gl_s + $gateline}]
rect m4 [expr {$zone + 9.0}] $gl_s [expr {$zone + 12.0}] [expr {[lindex $c1 1] - 0.35}]
# vss: edge lines on m3 from the vss header to the bottom plates of the hold
foreach x0 [list 0.5 [expr {$width - 2.5}]] {
    stack 3 4 $x0 [expr {$vss_y0 + 0.5}] [expr {$x0 + 2.0}] [expr {$vss_y1 - 0.5}]
    rect m3 $x0 [expr {$vss_y0 + 0.5}] [expr {$x0 + 2.0}] [lindex $cb 3]
}
rect m3 0.5 [lindex $cb 1] [expr {$width - 0.5}] [lindex $cb 3]

# ---------------------------------------------------------------- detector, above the hold
# A row: vss rail (m1 to m3) along the bottom, from the left vss edge line; vout rail (m5) along the
# top, from an m5 line up the left edge from the vout header. R1 and R2 are one array of equal units
# with a dummy at each end and the R1 units spread evenly among the R2 units. The chain runs through
# the R1 units from left to right (vout to tap), then through the R2 units from right to left (tap to
# vss), each unit joined to the next at alternate ends: R1 and the tap on m2 tracks, R2 on m3 tracks,
# above and below the array. Right of it: M8, Rf, Cf, M9, R4, M7, R3a, R3b and M8b. Tap, gate and
# drive run on an m4 level above the devices, cross on an m4 line just above the vss rail.
set ys0 $top_y
set nu [expr {$div_r1 + $div_r2}]
set cdiv [gen $div_res [list l $div_unit nx [expr {$nu + 2}]]]
lassign [bbox $cdiv] a b c d
set pd [expr {($c - $a - 0.65) / ($nu + 2)}]
set ybot [expr {$ys0 + 5.0}]                         ;# centres of the lower end contacts
set ydm [expr {$ybot + $div_unit / 2.0 + 1.0}]
set ytop [expr {$ydm + $div_unit / 2.0 + 1.0}]
set xdm [expr {3.5 - $a}]
put $cdiv $xdm $ydm
ringside s [expr {$xdm + $a}] [expr {$ydm + $b}] [expr {$xdm + $c}] [expr {$ydm + $d}]   ;# to the dummies' vss drops
proc ux {i} { global xdm pd nu; return [expr {$xdm + ($i - ($nu + 1) / 2.0) * $pd}] }
set is1 {}
for {set i 0} {$i <= $nu + 1} {incr i} { lappend is1 0 }
for {set k 0} {$k < $div_r1} {incr k} { lset is1 [expr {1 + int(($k + 0.5) * $nu / $div_r1)}] 1 }
set order {}
for {set i 1} {$i <= $nu} {incr i} { if {[lindex $is1 $i]} { lappend order $i } }
for {set i $nu} {$i >= 1} {incr i -1} { if {![lindex $is1 $i]} { lappend order $i } }
# y of an end contact, of a track and of an m4 level on side s (1 above, -1 below)
proc yend {s} { global ytop ybot; return [expr {$s > 0 ? $ytop : $ybot}] }
proc ytrack {s k} { return [expr {[yend $s] + $s * (1.55 + $k)}] }   ;# k 0: m2, 1: m3 and the m4 level
proc hline {layer s k x1 x2} { rect $layer $x1 [expr {[ytrack $s $k] - 0.25}] $x2 [expr {[ytrack $s $k] + 0.25}] }
proc drop {layer i s k} {
    set x [ux $i]
    if {$layer eq "m2"} {
        rect m1 [expr {$x - 0.16}] [expr {[yend $s] - 0.3}] [expr {$x + 0.16}] [expr {[yend $s] + 0.3}]
        rect via1 [expr {$x - 0.13}] [expr {[yend $s] - 0.13}] [expr {$x + 0.13}] [expr {[yend $s] + 0.13}]
        rect m2 [expr {$x - 0.2}] [expr {[yend $s] - 0.2 * $s}] [expr {$x + 0.2}] [expr {[ytrack $s $k] + 0.25 * $s}]
    } else {
        stack 1 3 [expr {$x - 0.25}] [expr {[yend $s] - 0.25}] [expr {$x + 0.25}] [expr {[yend $s] + 0.25}]
        rect m3 [expr {$x - 0.25}] [yend $s] [expr {$x + 0.25}] [expr {[ytrack $s $k] + 0.25 * $s}]
    }
}
set xts [expr {$xdm + $c + 1.3}]                     ;# the tap's stack to m4, right of the array
set jshort [expr {$nu - $div_short - 1}]             ;# the join at the node that M8 shorts to vss
for {set j 0} {$j < $nu - 1} {incr j} {
    set s [expr {$j % 2 ? 1 : -1}]                  ;# unit j enters from above when j is even
    set i1 [lindex $order $j]; set i2 [lindex $order [expr {$j + 1}]]
    set layer [expr {$j < $div_r1 ? "m2" : "m3"}]
    set k [expr {$layer eq "m2" ? 0 : 1}]
    drop $layer $i1 $s $k
    drop $layer $i2 $s $k
    if {$j == $div_r1 - 1} {
        # tap: the last R1 unit to the first R2 unit, and on past the array to the stack
        set ls $s
        hline m2 $s 0 [expr {[ux $i1] - 0.25}] [expr {$xts + 0.3}]
        stack 2 4 [expr {$xts - 0.3}] [expr {[ytrack $s 0] - 0.3}] [expr {$xts + 0.3}] [expr {[ytrack $s 0] + 0.3}]
    } else {
        hline $layer $s $k [expr {min([ux $i1], [ux $i2]) - 0.25}] [expr {max([ux $i1], [ux $i2]) + 0.25}]
    }
    if {$j == $jshort} {
        set xsh [ux $i1]
        set ysh [ytrack $s 1]
        rect via3 [expr {$xsh - 0.19}] [expr {$ysh - 0.19}] [expr {$xsh + 0.19}] [expr {$ysh + 0.19}]
    }
}
# vss out of the last unit (vout goes into the first one from the rail, below)
set i0 [lindex $order 0]
set il [lindex $order end]
set s [expr {$nu % 2 ? -1 : 1}]
drop m3 $il $s 1
if {$s > 0} {
    hline m3 1 1 [expr {[ux 0] - 1.4}] [expr {[ux $il] + 0.25}]
    rect m3 [expr {[ux 0] - 1.4}] $ys0 [expr {[ux 0] - 0.9}] [ytrack 1 1]
} else {
    rect m3 [expr {[ux $il] - 0.25}] $ys0 [expr {[ux $il] + 0.25}] [ytrack -1 1]
}
# dummies: both ends to the vss rail
foreach i [list 0 [expr {$nu + 1}]] out {-1 1} {
    set x [ux $i]; set xo [expr {$x + $out * 0.9}]
    rect m1 [expr {min($x, $xo) - 0.15}] [expr {$ytop - 0.3}] [expr {max($x, $xo) + 0.15}] [expr {$ytop + 0.3}]
    rect m1 [expr {$xo - 0.15}] [expr {$ybot - 0.3}] [expr {$xo + 0.15}] [expr {$ytop + 0.3}]
    rect m1 [expr {min($x, $xo) - 0.15}] [expr {$ybot - 0.3}] [expr {max($x, $xo) + 0.15}] [expr {$ybot + 0.3}]
    rect m1 [expr {$x - 0.15}] $ys0 [expr {$x + 0.15}] $ybot
}

# rails; the devices right of the array sit on one centre line, M8 below it
set ym [expr {$ys0 + 18.0}]
set ylv [expr {$ym + 16.6}]                           ;# m4 level of tap, gate and drive, above the devices
set yr [expr {$ylv + 1.5}]                            ;# vout rail, m5
set top_core [expr {$yr + 2.1}]
groupbox detector 0 [expr {$ys0 - 0.5}] $width $top_core
set ycr [expr {$ys0 + 1.85}]                          ;# m4 line of cross, above the vss rail
rect m4 [expr {$xts - 0.3}] [expr {min($ylv, [ytrack $ls 0]) - 0.25}] [expr {$xts + 0.3}] [expr {max($ylv, [ytrack $ls 0]) + 0.25}]
set xs_end [expr {$width - 4.5}]
stack 1 3 0.5 $ys0 $xs_end [expr {$ys0 + 1.2}]
rect m3 0.5 [lindex $cb 3] 2.5 [expr {$ys0 + 1.2}]
rect m5 0.1 $yr $xs_end [expr {$yr + 1.6}]
rect m5 0.1 $vout_y0 1.7 [expr {$yr + 1.6}]
rect m1 [expr {[ux $i0] - 0.16}] $ytop [expr {[ux $i0] + 0.16}] $yr
stack 1 5 [expr {[ux $i0] - 0.8}] [expr {$yr - 0.4}] [expr {[ux $i0] + 0.8}] [expr {$yr + 1.6}]
# a resistor of the row, centred on ym, its segments at most seg_max long; returns its ends
proc rowres {total x} {
    global seg_max ym
    set n [expr {int(ceil($total / double($seg_max)))}]
    incr n [expr {$n % 2}]                            ;# even, so both ends are at the top
    return [chain sky130_fd_pr__res_high_po_0p35 $total $n $x [expr {$ym - $total / double($n) / 2.0 - 2.645}]]
}
# a substrate ring of the row (centre line) to the vss rail: m1 on its south side and down its middle
proc tierail {x1 y1 x2 y2} {
    global ys0
    ringside s $x1 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect m1 [expr {$x - 0.15}] $ys0 [expr {$x + 0.15}] $y1
}
# the ring of a generated MOS cell to the vss rail: mcon from x1 to x2 on its south side at y, m1 down at xv
proc tiemos {x1 x2 y xv} {
    global ys0
    box values [g $x1] [g [expr {$y - 0.085}]] [g $x2] [g [expr {$y + 0.085}]]
    sky130::mcon_draw
    rect m1 [expr {min($x1, $xv - 0.15) - 0.06}] [expr {$y - 0.115}] [expr {max($x2, $xv + 0.15) + 0.06}] [expr {$y + 0.115}]
    rect m1 [expr {$xv - 0.15}] $ys0 [expr {$xv + 0.15}] [expr {$y + 0.1}]
}
# an end contact of a 0p35 segment to m4 at y4: a stack beside it on side d, m4 up or down
proc tom4 {x y y4 d} {
    rect m1 [expr {min($x, $x + $d * 0.9) - 0.125}] [expr {$y - 0.3}] [expr {max($x, $x + $d * 0.9) + 0.125}] [expr {$y + 0.3}]
    set xa [expr {$x + $d * 0.5}]; set xb [expr {$x + $d * 1.3}]
    stack 1 4 [expr {min($xa, $xb)}] [expr {$y - 0.4}] [expr {max($xa, $xb)}] [expr {$y + 0.4}]
    rect m4 [expr {min($xa, $xb)}] [expr {min($y, $y4) - 0.25}] [expr {max($xa, $xb)}] [expr {max($y, $y4) + 0.25}]
}
# M8 beside the array, low in the row, as the join at the shorted node lies below the array (jshort
# even): drain (left column) down to an m4 line from that join, source down to the rail, gate bars
# joined on the right and down to the cross line
set c8 [gen sky130_fd_pr__nfet_01v8_lvt $short_n]
lassign [bbox $c8] a8 b8 c8x d8
set w8 [dict get $short_n w]
set xm8 [expr {$xts + 1.5 - $a8}]
set ym8 [expr {$ys0 + 7.0}]
put $c8 $xm8 $ym8
set p8 [pitch $c8 1]
fingers $xm8 $ym8 $w8 1 $p8 [expr {$ysh - 0.3}] $ys0 [expr {$xm8 - 0.4}] [expr {$xm8 + $c8x + 1.0}]
set xd8 [expr {$xm8 - $p8 / 2.0}]
stack 2 4 [expr {$xd8 - 0.3}] [expr {$ysh - 0.3}] [expr {$xd8 + 0.3}] [expr {$ysh + 0.3}]
rect m4 [expr {$xsh - 0.25}] [expr {$ysh - 0.25}] [expr {$xd8 + 0.3}] [expr {$ysh + 0.25}]
set xg8 [expr {$xm8 + $c8x + 0.75}]
rect m1 [expr {$xg8 - 0.25}] [expr {$ycr - 0.3}] [expr {$xg8 + 0.25}] [expr {$ym8 + $w8 / 2.0 + 0.435}]
stack 1 4 [expr {$xg8 - 0.3}] [expr {$ycr - 0.3}] [expr {$xg8 + 0.3}] [expr {$ycr + 0.3}]
tiemos [expr {$xm8 - 0.5}] [expr {$xm8 + 0.5}] [expr {$ym8 + $b8}] [expr {$xm8 + 0.75}]
# Rf: tap to gate
lassign [rowres $rf_length [expr {$xg8 + 2.5}]] xf yf xl yl cx cy rx1 ry1 rx2 ry2
tierail $rx1 $ry1 $rx2 $ry2
tom4 $xf $yf $ylv -1
rect m4 [expr {$xts - 0.3}] [expr {$ylv - 0.25}] [expr {$xf - 0.5}] [expr {$ylv + 0.25}]
tom4 $xl $yl $ylv 1
set xg0 [expr {$xl + 0.5}]                            ;# gate runs on the level from here
# Cf: top plate (gate) up to the level; bottom plate (vss) down to the rail on m3
set cm [gen sky130_fd_pr__cap_mim_m3_1 $cf_unit]
set lm [dict get $cf_unit l]
set xm [expr {$xl + 3.0 + $lm / 2.0 + 0.93}]         ;# 1.34 um from the MIM's plate to other m3
put $cm $xm $ym
rect m3 [expr {$xm - $lm / 2.0 - 0.93}] $ys0 [expr {$xm + $lm / 2.0 + 0.93}] [expr {$ym - [dict get $cf_unit w] / 2.0}]
rect m4 [expr {$xm - 0.4}] $ym [expr {$xm + 0.4}] $ylv
# M9: gate from the level to its upper gate contact, drain (right column) up to the level, source
# down to the rail. Its columns are drawn here, because fingers widens the m2 of a column to the
# pitch, which at l = 4 would reach the gate's stack.
set c9 [gen sky130_fd_pr__nfet_01v8_lvt $threshold_n]
lassign [bbox $c9] a9 b9 c9x d9
set w9 [dict get $threshold_n w]
set l9 [dict get $threshold_n l]
set xm9 [expr {$xm + $lm / 2.0 + 0.93 + 1.5 - $a9}]
put $c9 $xm9 $ym
set p9 [pitch $c9 1]
set xs9 [expr {$xm9 - $p9 / 2.0}]
set xd9 [expr {$xm9 + $p9 / 2.0}]
foreach x [list $xs9 $xd9] {
    rect m1 [expr {$x - 0.13}] [expr {$ym - $w9 / 2.0}] [expr {$x + 0.13}] [expr {$ym + $w9 / 2.0}]
    rect via1 [expr {$x - 0.13}] [expr {$ym - $w9 / 2.0 + 0.06}] [expr {$x + 0.13}] [expr {$ym + $w9 / 2.0 - 0.06}]
}
rect m2 [expr {$xs9 - 0.2}] $ys0 [expr {$xs9 + 0.2}] [expr {$ym + $w9 / 2.0}]
rect m2 [expr {$xd9 - 0.2}] [expr {$ym - $w9 / 2.0}] [expr {$xd9 + 0.2}] $ylv
set gb [expr {$ym + $w9 / 2.0}]
rect m1 [expr {$xm9 - $l9 / 2.0}] [expr {$gb + 0.16}] [expr {$xm9 + $l9 / 2.0}] [expr {$gb + 0.435}]
rect m1 [expr {$xm9 - 0.25}] [expr {$gb + 0.16}] [expr {$xm9 + 0.25}] [expr {$gb + 1.9}]
stack 1 4 [expr {$xm9 - 0.4}] [expr {$gb + 1.9}] [expr {$xm9 + 0.4}] [expr {$gb + 2.7}]
rect m4 [expr {$xm9 - 0.4}] [expr {$gb + 1.9}] [expr {$xm9 + 0.4}] [expr {$ylv + 0.25}]
rect m4 $xg0 [expr {$ylv - 0.25}] [expr {$xm9 + 0.4}] [expr {$ylv + 0.25}]
stack 2 4 [expr {$xd9 - 0.3}] [expr {$ylv - 0.3}] [expr {$xd9 + 0.3}] [expr {$ylv + 0.3}]
tiemos [expr {$xm9 - 1.0}] [expr {$xm9 + 1.0}] [expr {$ym + $b9}] $xm9
# R4: drive end (first) to the level, vout end (last) up to the rail
lassign [rowres $r4_length [expr {$xm9 + $c9x + 1.5}]] xdrive ydrive xvout yvout - - rx1 ry1 rx2 ry2
tierail $rx1 $ry1 $rx2 $ry2
tom4 $xdrive $ydrive $ylv -1
rect m1 [expr {$xvout - 0.16}] $yvout [expr {$xvout + 0.16}] $yr
stack 1 5 [expr {$xvout - 0.8}] [expr {$yr - 0.4}] [expr {$xvout + 0.8}] [expr {$yr + 1.6}]
# M7 with a dummy finger at each end: columns vout vout det vout vout, dummy gates to the outer columns
set np [expr {[dict get $sense_p nf] + 2}]
set wp7 [dict get $sense_p w]
set c7 [gen sky130_fd_pr__pfet_01v8_lvt [dict replace $sense_p nf $np]]
lassign [bbox $c7] a7 b7 c7x d7
set p7 [pitch $c7 $np]
set xm7 [expr {$rx2 + 2.8 - $a7}]
put $c7 $xm7 $ym
# a substrate ring around its well, without m1 on top where the gate rises
set ring7 [list [expr {$xm7 + $a7 - 1.3}] [expr {$ym + $b7 - 1.3}] [expr {$xm7 + $c7x + 1.3}] [expr {$ym + $d7 + 1.3}]]
ring p {*}$ring7 {w e}
tierail {*}$ring7
set odd {}
for {set k 0} {$k <= $np} {incr k} { lappend odd [expr {$k == $np / 2}] }
fingers $xm7 $ym $wp7 $np $p7 [expr {$ym + $wp7 / 2.0 + 0.8}] [expr {$ym - $wp7 / 2.0 - 0.8}] 0 0 $odd
stack 2 2 [expr {$xm7 + $a7}] [expr {$ym + $wp7 / 2.0 + 0.3}] [expr {$xm7 + $c7x}] [expr {$ym + $wp7 / 2.0 + 1.3}]
rect m2 [expr {$xm7 + $a7}] [expr {$ym - $wp7 / 2.0 - 1.3}] [expr {$xm7 + $c7x + 3.0}] [expr {$ym - $wp7 / 2.0 - 0.3}]
set gb [expr {$ym + $wp7 / 2.0}]
rect m1 [expr {$xm7 - 0.5 * $p7 - 0.5}] [expr {$gb + 0.16}] [expr {$xm7 + 0.5 * $p7 + 0.5}] [expr {$gb + 0.435}]
rect m1 [expr {$xm7 - 0.25}] [expr {$gb + 0.16}] [expr {$xm7 + 0.25}] [expr {$gb + 1.9}]
stack 1 4 [expr {$xm7 - 0.4}] [expr {$gb + 1.9}] [expr {$xm7 + 0.4}] [expr {$gb + 2.7}]
rect m4 [expr {$xm7 - 0.4}] [expr {min($ylv, $gb + 1.9)}] [expr {$xm7 + 0.4}] [expr {max($ylv, $gb + 2.7)}]
rect m4 [expr {$xd9 - 0.3}] [expr {$ylv - 0.25}] [expr {$xm7 + 0.4}] [expr {$ylv + 0.25}]   ;# drive, from M9's drain
foreach s {-1 1} {
    set xc0 [expr {$xm7 + $s * $np / 2.0 * $p7}]
    set xd0 [expr {$xm7 + $s * ($np - 1) / 2.0 * $p7}]
    rect m1 [expr {$xc0 - $s * 0.13}] [expr {$ym - $wp7 / 2.0 - 0.435}] [expr {$xc0 + $s * 0.13}] [expr {$ym - $wp7 / 2.0}]
    rect m1 [expr {$xc0 - $s * 0.13}] [expr {$ym - $wp7 / 2.0 - 0.435}] [expr {$xd0 - $s * 0.3}] [expr {$ym - $wp7 / 2.0 - 0.16}]
}
# its well: the n-tap ring to the vout bus; the bus up to the rail
set yg7 [expr {$ym + $d7}]
box values [g [expr {$xm7 + 1.2}]] [g [expr {$yg7 - 0.085}]] [g [expr {$xm7 + $c7x - 0.6}]] [g [expr {$yg7 + 0.085}]]
sky130::mcon_draw
stack 1 2 [expr {$xm7 + 1.2}] [expr {$yg7 - 0.25}] [expr {$xm7 + $c7x - 0.6}] [expr {$yg7 + 0.25}]
stack 2 5 [expr {$xm7 + $c7x - 1.6}] [expr {$ym + $wp7 / 2.0 + 0.3}] [expr {$xm7 + $c7x}] [expr {$ym + $wp7 / 2.0 + 1.9}]
rect m5 [expr {$xm7 + $c7x - 1.6}] [expr {$ym + $wp7 / 2.0 + 0.3}] [expr {$xm7 + $c7x}] $yr
# R3a from det to load: det bus to its first end, and up to the top edge for the pin
lassign [rowres $r3a_length [expr {$xm7 + $c7x + 4.0}]] xf3 yf3 xl3 yl3 cx3 dx3 rx1 ry1 rx2 ry2
tierail $rx1 $ry1 $rx2 $ry2
rect m2 [expr {$xm7 + $c7x + 2.0}] [expr {$ym - $wp7 / 2.0 - 1.3}] [expr {$xm7 + $c7x + 2.5}] $top_core
rect m2 [expr {$xm7 + $c7x + 2.0}] [expr {$yf3 - 0.3}] [expr {$xf3 + 0.2}] [expr {$yf3 + 0.3}]
rect m1 [expr {$xf3 - 0.16}] [expr {$yf3 - 0.3}] [expr {$xf3 + 0.16}] [expr {$yf3 + 0.3}]
rect via1 [expr {$xf3 - 0.13}] [expr {$yf3 - 0.13}] [expr {$xf3 + 0.13}] [expr {$yf3 + 0.13}]
set xdet [expr {$xm7 + $c7x + 2.25}]
# R3b from load to vss, its last end down to the rail
lassign [rowres $r3b_length [expr {$xl3 + 2.0}]] xf4 yf4 xl4 yl4 cx4 dx4 rx1 ry1 rx2 ry2
tierail $rx1 $ry1 $rx2 $ry2
rect m1 [expr {$xl3 - 0.125}] [expr {$yl3 - 0.3}] [expr {$xf4 + 0.125}] [expr {$yl3 + 0.3}]
rect m1 [expr {$xf4 - 0.125}] [expr {min($yf4, $yl3) - 0.3}] [expr {$xf4 + 0.125}] [expr {max($yf4, $yl3) + 0.3}]
set xv4 [expr {$xl4 + 1.0}]
rect m1 [expr {$xl4 - 0.125}] [expr {$yl4 - 0.3}] [expr {$xv4 + 0.15}] [expr {$yl4 + 0.3}]
rect m1 [expr {$xv4 - 0.15}] $ys0 [expr {$xv4 + 0.15}] [expr {$yl4 + 0.3}]
# M8b: load (even column) to the junction of R3a and R3b, vss down to the rail, cross from the right
set c8b [gen sky130_fd_pr__nfet_01v8_lvt $hyst_n]
lassign [bbox $c8b] a8b b8b c8bx d8b
set w8b [dict get $hyst_n w]
set xm8b [expr {$xv4 + 2.5 - $a8b}]
put $c8b $xm8b $ym
set p8b [pitch $c8b 1]
fingers $xm8b $ym $w8b 1 $p8b [expr {$ym + $w8b / 2.0 + 1.0}] $ys0 [expr {$xm8b - 0.4}] [expr {$xm8b + $c8bx + 1.0}]
rect m1 [expr {$xm8b + $c8bx + 0.5}] [expr {$ym - $w8b / 2.0 - 0.435}] [expr {$xm8b + $c8bx + 1.0}] [expr {$ym + $w8b / 2.0 + 0.435}]
set xl8 [expr {$xm8b - $p8b / 2.0}]
set xj [expr {($xl3 + $xf4) / 2.0}]
rect m2 [expr {$xl8 - 0.2}] [expr {$ym + $w8b / 2.0 + 0.8}] [expr {$xl8 + 0.2}] [expr {$yl3 + 1.0}]
rect m2 [expr {$xj - 0.2}] [expr {$yl3 + 0.6}] [expr {$xl8 + 0.2}] [expr {$yl3 + 1.0}]
rect m2 [expr {$xj - 0.2}] [expr {$yl3 - 0.2}] [expr {$xj + 0.2}] [expr {$yl3 + 1.0}]
rect via1 [expr {$xj - 0.13}] [expr {$yl3 - 0.13}] [expr {$xj + 0.13}] [expr {$yl3 + 0.13}]
tiemos [expr {$xm8b - 0.5}] [expr {$xm8b + 0.5}] [expr {$ym + $b8b}] [expr {$xm8b + 0.75}]
# cross: from the pull-down's gate bar at the right edge up to M8b's gate, and along the line to M8's
set xcr [expr {$width - 3.25}]
stack 1 2 [expr {$xcr - 0.3}] [expr {$cross_y - 0.3}] [expr {$xcr + 0.3}] [expr {$cross_y + 0.3}]
rect m2 [expr {$xcr - 0.25}] $cross_y [expr {$xcr + 0.25}] [expr {$ym + 0.3}]
rect m2 [expr {$xm8b + $c8bx + 0.5}] [expr {$ym - 0.3}] [expr {$xcr + 0.25}] [expr {$ym + 0.3}]
stack 1 2 [expr {$xm8b + $c8bx + 0.5}] [expr {$ym - 0.3}] [expr {$xm8b + $c8bx + 1.0}] [expr {$ym + 0.3}]
stack 2 4 [expr {$xcr - 0.3}] [expr {$ycr - 0.3}] [expr {$xcr + 0.3}] [expr {$ycr + 0.3}]
rect m4 [expr {$xg8 - 0.3}] [expr {$ycr - 0.25}] [expr {$xcr + 0.3}] [expr {$ycr + 0.25}]

# ---------------------------------------------------------------- well sinks of the body-bias cells
# dbb_sink of res_high_po_0p35 in a zone x0..x1, y0..y1, in segments as long as the zone allows; the
# end on side (-1 left, 1 right) goes to the vss edge line there, the other one to point (xw, yw)
# on the group's n-tap ring: m1 out of the zone, m3 to y = yj, along it to x = xu and up, then m2
# over the substrate ring.
proc sink {x0 x1 y0 y1 side xw yw xu yj} {
    global dbb_sink width
    set n [expr {int(ceil($dbb_sink / ($y1 - $y0 - 6.0)))}]
    set wc [expr {$n * 0.83 + 0.65}]
    set xa [expr {$side < 0 ? $x1 - $wc : $x0}]
    lassign [chain sky130_fd_pr__res_high_po_0p35 $dbb_sink $n $xa [expr {$y0 + 0.5}]] xf yf xl yl - - rx1 ry1 rx2 ry2
    ringside [expr {$side < 0 ? "w" : "e"}] $rx1 $ry1 $rx2 $ry2      ;# crossed by the vss end below
    if {$side < 0} { lassign [list $xf $yf $xl $yl] xv yv xn yn } else { lassign [list $xl $yl $xf $yf] xv yv xn yn }
    set xe [expr {$side < 0 ? 0.5 : $width - 0.5}]
    rect m1 [expr {min($xv, $xe)}] [expr {$yv - 0.3}] [expr {max($xv, $xe)}] [expr {$yv + 0.3}]
    stack 1 3 [expr {$side < 0 ? 0.5 : $width - 2.5}] [expr {$yv - 0.3}] [expr {$side < 0 ? 2.5 : $width - 0.5}] [expr {$yv + 0.3}]
    set xo [expr {$xn - $side * 1.2}]
    rect m1 [expr {min($xn, $xo) - 0.15}] [expr {$yn - 0.3}] [expr {max($xn, $xo) + 0.15}] [expr {$yn + 0.3}]
    stack 1 3 [expr {$xo - 0.3}] [expr {$yn - 0.3}] [expr {$xo + 0.3}] [expr {$yn + 0.3}]
    rect m3 [expr {$xo - 0.3}] [expr {min($yn, $yj) - 0.3}] [expr {$xo + 0.3}] [expr {max($yn, $yj) + 0.3}]
    rect m3 [expr {min($xo, $xu) - 0.3}] [expr {$yj - 0.3}] [expr {max($xo, $xu) + 0.3}] [expr {$yj + 0.3}]
    rect m3 [expr {$xu - 0.3}] [expr {min($yj, $yw) - 0.3}] [expr {$xu + 0.3}] [expr {max($yj, $yw) + 0.3}]
    stack 2 3 [expr {$xu - 0.3}] [expr {$yw - 0.3}] [expr {$xu + 0.3}] [expr {$yw + 0.3}]
    rect m2 [expr {min($xu, $xw) - 0.3}] [expr {$yw - 0.3}] [expr {max($xu, $xw) + 0.3}] [expr {$yw + 0.3}]
    stack 1 2 [expr {$xw - 0.3}] [expr {$yw - 0.3}] [expr {$xw + 0.3}] [expr {$yw + 0.3}]
}
if {$dbb_sink ne {}} {
    # M1 and M2: in the zones beside M3 and M4, mirrored; M5: in the zone left of it
    foreach grp [list $m1 $m2] ng [list $m3 $m4] s {-1 1} {
        set xw [expr {$s < 0 ? [dict get $grp x0] - 1.2 : [dict get $grp x1] + 1.2}]
        set xu [expr {$s < 0 ? [dict get $grp x0] - 4.0 : [dict get $grp x1] + 4.0}]
        set zx [expr {$s < 0 ? [dict get $ng x0] - 4.0 : [dict get $ng x1] + 4.0}]
        set yj [expr {$rf_y0 + 8.5}]
        if {$s < 0} { sink 3.5 $zx [expr {$vss_y1 + 1.0}] [expr {$rf_y0 - 1.0}] -1 $xw [expr {$p_y0 + 2.0}] $xu $yj
        } else { sink $zx [expr {$width - 3.5}] [expr {$vss_y1 + 1.0}] [expr {$rf_y0 - 1.0}] 1 $xw [expr {$p_y0 + 2.0}] $xu $yj }
    }
    sink 3.5 [expr {[dict get $m5 x0] - 4.0}] [expr {$vx_y1 + 1.0}] [expr {$vout_y0 - 1.0}] -1 \
        [expr {[dict get $m5 x0] - 1.2}] [expr {$s_y0 + 2.0}] [expr {[dict get $m5 x0] - 3.4}] [expr {$s_y0 + 2.0}]
}

# ---------------------------------------------------------------- ports, on metal in the top cell
rect m4 [lindex $c1 2] $yb1 $width [expr {$yb1 + 2.0}]
pin rf_p m5 1.0 [expr {($rf_y0 + $rf_y1) / 2}]
pin rf_n m5 [expr {$width - 1.0}] [expr {($rf_y0 + $rf_y1) / 2}]
pin vss m5 $xc 1.0
pin vout m5 1.0 [expr {($vout_y0 + $vout_y1) / 2}]
pin boot m4 [expr {$width - 0.6}] [expr {$yb1 + 1.0}]
pin det m2 $xdet [expr {$top_core - 0.6}]
box values [g [expr {$width - 0.4}]] [g [expr {$cross_y - 0.1}]] [g [expr {$width - 0.2}]] [g [expr {$cross_y + 0.1}]]
label cross c m1

# ---------------------------------------------------------------- resistance of the power paths
# The extraction is capacitance only, so the straps are judged here. Every strap counts its full
# length, with no credit for current that enters along it; parallel straps, buses and columns count
# in parallel; cuts of each via array from the kit's cut size and spacing. A path ends in the
# diffusion contacts of its device's source or drain columns, all of them in parallel.
proc cuts {via a b} {
    # cut, space and border inside a contact area, as Magic writes them
    array set c {licon {0.17 0.17 0.0} mcon {0.17 0.19 0.0} via1 {0.15 0.17 0.055} via2 {0.2 0.2 0.04} via3 {0.2 0.2 0.06} via4 {0.8 0.8 0.19}}
    lassign $c($via) s d e
    set n 1
    foreach l [list $a $b] { set n [expr {$n * max(1, int(floor(($l - 2 * $e + $d) / ($s + $d) + 1e-9)))}] }
    return $n
}
proc par {args} { set g 0.0; foreach r $args { set g [expr {$g + 1.0 / $r}] }; return [expr {1.0 / $g}] }
# from the header edge at y = yh into group grp, net side (a or b): straps, via3, buses, via2, columns,
# via1, mcon, diffusion contacts
proc into {grp side yh} {
    global sheet cut bus
    set rows [dict get $grp rows]; set ws [dict get $grp ws]; set w [dict get $grp w]; set nf [dict get $grp nf]
    set blocks [expr {$rows * [dict get $grp cols]}]
    set ns [llength [lsearch -all -index 0 [dict get $grp straps] $side]]
    set nb 0; set far 0.0
    for {set b 0} {$b <= $rows} {incr b} {
        if {($b % 2 == 1) == ($side eq "a")} {
            incr nb
            set yb [expr {[dict get $grp y0] + $b * [dict get $grp py]}]
            set far [expr {max($far, abs($yb - $yh), abs($yb + $bus - $yh))}]
        }
    }
    set rs [expr {$sheet(m4) * $far / $ws / $ns}]
    set rv3 [expr {double($cut(via3)) / ([cuts via3 [expr {$ws - 0.12}] [expr {$bus - 0.12}]] * $nb * $ns)}]
    set rbus [expr {[par $sheet(m2) $sheet(m3)] * (2 * $ws + 0.8) / $bus / ($nb * $ns)}]
    set rv2 [expr {double($cut(via2)) / ([cuts via2 [expr {[dict get $grp x1] - [dict get $grp x0] - 0.12}] [expr {$bus - 0.12}]] * $nb)}]
    set cols [expr {($side eq "a" ? $nf / 2 + 1 : $nf / 2) * $blocks}]
    set p [dict get $grp p]
    set rcol [expr {$sheet(m2) * ($w + 0.3 + $bus / 2.0) / max(0.26, $p - 0.3) / $cols}]
    set rv1 [expr {double($cut(via1)) / ([cuts via1 0.26 [expr {$w - 0.12}]] * $cols)}]
    set rmc [expr {double($cut(mcon)) / ([cuts mcon 0.17 [expr {$w - 0.12}]] * $cols)}]
    set rlc [expr {double($cut(licon_[dict get $grp kind])) / ([cuts licon 0.17 [expr {$w - 0.12}]] * $cols)}]
    return [list $rs [expr {$rv3 + $rv2 + $rv1 + $rmc}] $rbus $rcol $rlc]
}
# length l of a header of height h, on the given metals in parallel
proc run {h l {metals {m4 m5}}} {
    global sheet
    set sheets {}
    foreach metal $metals { lappend sheets $sheet($metal) }
    return [expr {[par {*}$sheets] * $l / $h}]
}
# a header from x = xa to the far side of the group's straps
proc along {h xa grp {metals {m4 m5}}} {
    return [run $h [expr {max(abs($xa - [dict get $grp x0]), abs($xa - [dict get $grp x1]))}] $metals]
}
# A path runs through nodes of its net with the parts between them: NODE PARTS NODE ... NODE. The net's
# own node is named as the net, a device's terminal as the device, and a node that two paths name alike
# (a header that two devices share) is one place on the wire.
proc path {name net args} {
    global paths corner
    set total 0.0
    set parts {}
    set chain [list [lindex $args 0]]
    foreach {between node} [lrange $args 1 end] {
        set ohm 0.0
        foreach {what r} $between { set ohm [expr {$ohm + $r}]; lappend parts $what $r }
        set total [expr {$total + $ohm}]
        lappend chain $ohm $node
    }
    dict set paths $name $corner [list $total $parts $net $chain]
}
proc groupparts {grp side yh} {
    lassign [into $grp $side $yh] rs rv rbus rcol rlc
    return [list straps $rs vias $rv buses $rbus columns $rcol contacts $rlc]
}
set paths {}
foreach corner {typical high} {
    array set sheet $sheets($corner)
    array set cut $cutsat($corner)
    # M1 above and M3 below share the rf_p header from its pin on the left edge, M2 and M4 that of rf_n on
    # the right; the vss pin lies on the centre line, so M3 and M4 each have a half of the vss header
    path "rf_p pin to M1" rf_p rf_p [list header [along $rf_header 0 $m1]] header [groupparts $m1 a $rf_y1] M1
    path "rf_p pin to M3" rf_p rf_p [list header [along $rf_header 0 $m3]] header [groupparts $m3 a $rf_y0] M3
    path "rf_n pin to M2" rf_n rf_n [list header [along $rf_header $width $m2]] header [groupparts $m2 a $rf_y1] M2
    path "rf_n pin to M4" rf_n rf_n [list header [along $rf_header $width $m4]] header [groupparts $m4 a $rf_y0] M4
    path "vss pin to M3" vss vss [concat [list header [along $header $xc $m3]] [groupparts $m3 b $vss_y1]] M3
    path "vss pin to M4" vss vss [concat [list header [along $header $xc $m4]] [groupparts $m4 b $vss_y1]] M4
    # vx has no pin, so its node is the header, and the parts on M5's side belong to both paths
    foreach {name grp} [list M1 $m1 M2 $m2] {
        set xa [expr {([dict get $grp x0] + [dict get $grp x1]) / 2}]
        set run [expr {[along $header $xa $m5 {m3 m4 m5}] + [along $header $xa $grp {m3 m4 m5}]}]
        path "vx $name to M5" vx $name [concat [groupparts $grp b $vx_y0] [list header $run]] vx [groupparts $m5 b $vx_y1] M5
    }
    set run [expr {[run $vout_header 3.5] + [along $vout_header 3.5 $m5 {m3 m4 m5}]}]
    path "vout M5 to pin" vout M5 [concat [groupparts $m5 a $vout_y0] [list header $run]] vout
}
# Paths over the budget that wiring can't bring under it. Each vx path holds the drain contacts of M1
# or M2 and the source contacts of M5, 0.42 ohm at the high-resistance corner on their own; only more
# contact area in those devices would help. A listed path that comes under the budget fails too, so
# that the list is kept true.
set over_budget {"vx M1 to M5" "vx M2 to M5"}
puts "Power paths in ohm, from sheet resistance and cuts (budget 0.5 ohm at the high-resistance corner):"
puts [format "  %-16s %8s %8s  %s" path typical high "parts at the high corner"]
set wrong {}
dict for {name both} $paths {
    lassign [dict get $both high] total parts
    set text {}
    foreach {what r} $parts { lappend text [format "%s %.3f" $what $r] }
    set listed [expr {$name in $over_budget}]
    puts [format "  %-16s %8.3f %8.3f  %s%s" $name [lindex [dict get $both typical] 0] $total [join $text ", "] \
        [expr {$listed ? "  (over, listed)" : ""}]]
    if {($total > 0.5) != $listed} { lappend wrong $name }
}
if {[llength $wrong] > 0} {
    puts stderr "layout: [join $wrong {, }] over 0.5 ohm at the high-resistance corner, or listed as over and not"
    exit 1
}

# ---------------------------------------------------------------- write
cellname delete scratch_gen
select top cell
puts [format "Core: %.1f x %.1f um" $width $top_core]
file mkdir build/layout
cd build/layout
writeall force
gds write core.gds
set out [open groups.txt w]
foreach box $groups { puts $out [format "%.3f %.3f %.3f %.3f %s" {*}$box] }
close $out
# power paths at the high-resistance corner, which layout/fingers.py puts in series with M1 to M5 in the
# simulated netlist. Every corner uses them, so tt and ff_hot see more resistance than they would.
set out [open paths.txt w]
puts $out "# Power paths of the core in ohm at the high-resistance corner, written by layout/core.tcl"
puts $out "# device NAME MODEL GATE NET NET: a power transistor by its gate and its two terminal nets"
puts $out "# path NET TOTAL NODE OHM NODE ...: a path through the nodes of its net, the ohm between each two"
foreach {name model gate a b} {
    M1 sky130_fd_pr__pfet_01v8_lvt rf_n rf_p vx
    M2 sky130_fd_pr__pfet_01v8_lvt rf_p rf_n vx
    M3 sky130_fd_pr__nfet_01v8_lvt rf_n rf_p vss
    M4 sky130_fd_pr__nfet_01v8_lvt rf_p rf_n vss
    M5 sky130_fd_pr__pfet_01v8_lvt gate vx vout
} { puts $out "device $name $model $gate $a $b" }
dict for {name both} $paths {
    lassign [dict get $both high] total parts net chain
    set text {}
    foreach word $chain { lappend text [expr {[string is double -strict $word] ? [format %.6f $word] : $word}] }
    puts $out [format "path %s %.6f %s" $net $total [join $text]]
}
close $out
quit -noprompt
