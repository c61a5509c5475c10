# cw_array layout from the PDK's device generators; `make layout` runs it into build/layout/.

set out build/layout
file mkdir $out
foreach f [glob -nocomplain $out/*.mag] {file delete $f}
cd $out

# ---- geometry helpers, all in um ----

proc g {v} {format %.3f [expr {round($v / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]
    set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]
    set yb [g [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hbar {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vbar {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc blob {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# contacts and vias with their metal landings
proc mcon {x y} {
    blob li $x $y 0.085 0.17
    blob m1 $x $y 0.145 0.17
    blob mcon $x $y 0.085 0.085
}
proc via1 {x y {flat 0}} {
    if {$flat} {set hx 0.19; set hy 0.16} else {set hx 0.16; set hy 0.19}
    blob m1 $x $y $hx $hy
    blob m2 $x $y $hx $hy
    blob via1 $x $y 0.13 0.13
}
proc via2 {x y} {
    blob m2 $x $y 0.2 0.2
    blob m3 $x $y 0.21 0.21
    blob via2 $x $y 0.14 0.14
}
proc via3 {x y} {
    blob m3 $x $y 0.25 0.25
    blob m4 $x $y 0.22 0.22
    blob via3 $x $y 0.16 0.16
}
# stack from metal a up to metal b (1..4) at one place
proc stack {x y a b} {
    for {set m $a} {$m < $b} {incr m} {
        switch $m {
            1 {via1 $x $y}
            2 {via2 $x $y}
            3 {via3 $x $y}
        }
    }
}

# ---- devices ----
# Each device is drawn by the PDK generator into its own cell and placed by the centre of
# its diffusion. Its strips (source/drain contact columns), fingers and gate contact rows
# are kept in ::dev for the wiring procs.

# finger pitch of the generator: the gate length (at least 0.185 um with several fingers)
# plus a contact column
proc pitch {l nf} {
    set leff [expr {($nf > 1 && $l < 0.185) ? 0.185 : $l}]
    return [expr {ceil(($leff + 0.29) / 0.01 - 1e-6) * 0.01}]
}

proc device {name gen w l nf cx cy {contacts both}} {
    global dev parent
    set cell ${parent}_$name
    load $cell -silent
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__${gen}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    # the shift of the diffusion when only one contact row is drawn
    set shift 0
    set s [expr {$gen eq "nfet" ? 0.155 : 0.18}]
    if {$contacts eq "bottom"} {dict set p topc 0; set shift $s}
    if {$contacts eq "top"} {dict set p botc 0; set shift [expr {-$s}]}
    # row: every finger contacted on top, where the generator would alternate short fingers
    if {$contacts eq "row"} {
        dict set p botc 0
        dict set p min_allc 0
        set shift [expr {-$s}]
    }
    sky130::sky130_fd_pr__${gen}_01v8_draw $p
    load $parent
    set ox [g $cx]
    set oy [g [expr {$cy - $shift}]]
    box values ${ox}um ${oy}um ${ox}um ${oy}um
    getcell $cell child 0 0

    set pt [pitch $l $nf]
    set g2p [expr {$gen eq "nfet" ? 0.275 : 0.32}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [g [expr {$cx + ($i - $nf / 2.0) * $pt}]]
    }
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend fingers [g [expr {$cx + ($i - ($nf - 1) / 2.0) * $pt}]]
    }
    dict set dev $name [dict create gen $gen w $w l $l nf $nf cx $cx cy $cy pitch $pt \
        strips $strips fingers $fingers \
        y1 [expr {$cy - $w / 2.0}] y2 [expr {$cy + $w / 2.0}] \
        padb [expr {$cy - $w / 2.0 - $g2p}] padt [expr {$cy + $w / 2.0 + $g2p}] \
        padhw [expr {max(0.145, $l / 2.0 - 0.02)}]]

    # their contacts are closer than poly and li spacing: one bar over them all
    if {$contacts eq "row"} {
        set xa [expr {[lindex $fingers 0] - 0.165}]
        set xb [expr {[lindex $fingers end] + 0.165}]
        hbar poly $xa $xb [dv $name padt] 0.33
        hbar li $xa $xb [dv $name padt] 0.17
    }
}

proc strip {name i} {lindex [dict get $::dev $name strips] $i}
proc finger {name i} {lindex [dict get $::dev $name fingers] $i}
proc dv {name key} {dict get $::dev $name $key}

# a via1 on strip i of a device at height y; returns the strip's x
proc strip_up {name i y} {
    set x [strip $name $i]
    blob m1 $x $y 0.16 0.19
    via1 $x $y
    return $x
}

proc mim {name w l cx cy} {
    global parent
    set cell ${parent}_$name
    load $cell -silent
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    load $parent
    box values [g $cx]um [g $cy]um [g $cx]um [g $cy]um
    getcell $cell child 0 0
}

# ---- the cell: one sampling cell and its comparator ----

set pitch_x 16.0
set height 62.3
set parent cw_cell
set dev [dict create]
load $parent -silent

# Devices, one line each, placed by the centre of the diffusion (or of the MIM). A y given
# as a name puts the device's gate contacts on that contact line instead, so a resized
# switch or inverter keeps its contacts in line with its neighbours.
set contact_lines {sample 5.9 switch 34.2 boost_p 42.42 boost_n 43.32 inv_n 57.1 inv_p 58.0}
#  name  generator  W     L     nf  x     y       contacts
set devices {
    XMC   nfet  4     0.15  1   3.0   sample  bottom
    XMN   nfet  5     0.15  1   5.0   sample  bottom
    XDN   nfet  3.4   0.15  1   7.0   sample  bottom
    XMP   pfet  2     0.15  1   10.5  sample  bottom
    XDP   pfet  1     0.15  1   12.5  sample  bottom
    XCH   mim   6.92  6.92  1   6.0   17.25   -
    XMT   pfet  10    2.5   2   3.2   26.0    top
    XST   pfet  2     0.15  8   3.9   switch  row
    XSD   nfet  1     0.15  1   0.9   switch  top
    XP    pfet  6.75  0.18  10  10.0  26.0    both
    XMB   pfet  3.75  0.5   4   3.595 37.675  top
    XDG   pfet  3     4     2   10.05 38.05   top
    XPA   pfet  0.84  0.15  1   2.0   boost_p top
    XNA   nfet  0.42  0.15  1   2.0   boost_n bottom
    XPB   pfet  0.84  0.15  1   4.6   boost_p top
    XNB   nfet  0.42  0.15  1   4.6   boost_n bottom
    XSB   pfet  1     0.15  16  9.34  boost_p row
    XCL   nfet  2     0.15  1   10.8  boost_n bottom
    XMR   nfet  5     1     10  8.0   49.8    top
    XI1N  nfet  2.5   1     2   13.0  inv_n   top
    XI2N  nfet  0.5   0.15  1   9.5   inv_n   top
    XI3N  nfet  1     0.15  1   6.5   inv_n   top
    XI1P  pfet  2     2     1   13.0  inv_p   bottom
    XI2P  pfet  1     0.15  1   9.5   inv_p   bottom
    XI3P  pfet  2     0.15  1   6.5   inv_p   bottom
}
# XMT is the tail source (W=20 as two fingers), XST its switch onto the tail (W=16 as eight)
# and XSD the nfet that sinks it while parked, XI1N the first stage's NMOS (W=5 as two).
# XMB is the tail's boost (W=15 as four fingers), XDG the gate capacitor on vbp (W=6 as two),
# XSB the boost's source switch (W=16 as sixteen fingers).
# XP holds the input pair: XM1 (A, hold) and XM2 (B, ramp), four fingers of W=6.75 each in
# A A B B B B A A, with a dummy finger at each end; strips T (tail), dA (d1), dB (d2).
# XMR holds the mirror: XM3 (A, diode on d1) and XM4 (B, d2), four fingers of W=5 each in
# the same order, with its own dummy fingers.
set pair_pattern {D A A B B B B A A D}
set pair_strips  {T T dA T dB T dB T dA T T}
set mirror_strips {S S dA S dB S dB S dA S S}

foreach {name gen w l nf x y c} $devices {
    if {$gen eq "mim"} {
        mim $name $w $l $x $y
        continue
    }
    if {[dict exists $contact_lines $y]} {
        set g2p [expr {$gen eq "nfet" ? 0.275 : 0.32}]
        set sign [expr {$c eq "bottom" ? 1 : -1}]
        set y [expr {[dict get $contact_lines $y] + $sign * ($g2p + $w / 2.0)}]
    }
    device $name $gen $w $l $nf $x $y $c
}
set ypad [dict get $contact_lines sample]

# rails, straps and lines across the cell
proc rails {} {
    global pitch_x height
    # a VSS strap on the left edge and a VDD strap on the right edge, full height, tie the
    # cell's rails together and stand between neighbouring cells
    vbar m2 0.3 0 $height 0.4
    vbar m2 [expr {$pitch_x - 0.3}] 0 $height 0.4
}

# substrate tap row under a met1 rail, across the whole cell
proc ptap_rail {y} {
    global pitch_x
    hbar psd 0 $pitch_x $y 0.44
    hbar psc 0.3 [expr {$pitch_x - 0.3}] $y 0.17
    hbar li 0.3 [expr {$pitch_x - 0.3}] $y 0.34
    hbar mcon 0.4 [expr {$pitch_x - 0.4}] $y 0.17
    hbar m1 0 $pitch_x $y 0.6
    via1 0.3 $y
}
proc ntap_rail {y} {
    global pitch_x
    hbar nsd 0.2 [expr {$pitch_x - 0.2}] $y 0.44
    hbar nsc 0.3 [expr {$pitch_x - 0.3}] $y 0.17
    hbar li 0.3 [expr {$pitch_x - 0.3}] $y 0.34
    hbar mcon 0.4 [expr {$pitch_x - 0.4}] $y 0.17
    hbar m1 0 $pitch_x $y 0.6
    via1 [expr {$pitch_x - 0.3}] $y
}

# a metal line across the cell, abutting the neighbours
proc line {layer y w} {
    hbar $layer 0 $::pitch_x $y $w
}

# ---- sample row wiring ----

set y_vss0 0.55
set y_vclr 1.45
set y_in 3.1
set y_hold 12.2
set x_pin [dict create clr 1.2 win 5.6 winb 7.6]
set y_link [dict create clr 4.2 win 4.75 winb 5.3]

proc sample_wiring {} {
    global y_vss0 y_vclr y_in y_hold x_pin y_link ypad
    rails
    ptap_rail $y_vss0
    line m3 $y_vclr 0.5
    line m3 $y_in 2.0

    # window, complement and clear come in at the bottom edge and reach their gates on met1
    # links below the contact row, never near the hold node
    foreach {net gates} {clr {XMC} win {XMN XDP} winb {XDN XMP}} {
        set x [dict get $x_pin $net]
        set y [dict get $y_link $net]
        vbar m2 $x 0 $y 0.3
        via1 $x $y
        set xs [list $x]
        foreach d $gates {
            set xg [finger $d 0]
            lappend xs $xg
            vbar m1 $xg $y $ypad 0.23
            blob m1 $xg $ypad 0.145 0.115
        }
        hbar m1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.23
    }

    # input taps of the write switches, clear switch source to vclr
    foreach {d line_y} [list XMN $y_in XMP $y_in XMC $y_vclr] {
        set x [strip_up $d 0 [expr {[dv $d y1] + 0.45}]]
        vbar m2 $x $line_y [expr {[dv $d y1] + 0.45}] 0.3
        via2 $x $line_y
    }

    # hold: drains of the switches and both sides of the dummies, joined by a met2 bus
    set xs {}
    foreach d {XMC XMN XMP} {
        set x [strip_up $d 1 [expr {[dv $d y2] - 0.35}]]
        vbar m2 $x [expr {[dv $d y2] - 0.35}] $y_hold 0.3
        lappend xs $x
    }
    foreach d {XDN XDP} {
        set x [dv $d cx]
        rect m1 [expr {[strip $d 0] - 0.115}] [expr {[dv $d y2] - 0.2}] \
            [expr {[strip $d 1] + 0.115}] [expr {[dv $d y2] + 0.35}]
        via1 $x [expr {[dv $d y2] + 0.15}]
        vbar m2 $x [expr {[dv $d y2] + 0.15}] $y_hold 0.3
        lappend xs $x
    }
    hbar m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y_hold 0.3

    # n-well of the sample PMOS and its tap column to the VDD strap
    rect nwell 9.4 5.5 14.6 9.2
    rect nsd 13.6 5.9 14.0 8.8
    rect nsc 13.715 6.1 13.885 8.6
    rect li 13.7 6.0 13.9 8.7
    rect mcon 13.715 6.2 13.885 8.5
    rect m1 13.65 6.0 13.95 8.7
    hbar m1 13.65 15.7 7.3 0.3
    via1 15.7 7.3
}
sample_wiring

set y_band1 13.59
set y_band2 20.91
proc hold_wiring {} {
    global y_band1 y_band2 y_hold pitch_x
    # VSS band around the bottom plate, tied to the VSS strap
    rect m3 0 $y_band1 $pitch_x $y_band2
    foreach y {14.2 17.25 20.3} {via2 0.3 $y}

    # switches' hold bus up to the top plate, top plate up to the comparator
    stack 5.0 $y_hold 2 4
    vbar m4 5.0 [expr {$y_hold - 0.22}] 14.6 0.6
    # the stack keeps 1.34 um from the MIM (capm.11)
    vbar m4 7.0 20.2 22.52 0.6
    stack 7.0 22.3 1 4
}
hold_wiring

# ---- comparator ----

set y_ramp 32.5
set y_vbp 33.3
set y_busy 42.87
set x_d1 13.6
set x_d2 14.2
set x_tail 6.35
set x_vbp 6.85

# strips of a device whose role (from a pattern list) is r
proc strips_of {name pattern r} {
    set xs {}
    set i 0
    foreach p $pattern {
        if {$p eq $r} {lappend xs [strip $name $i]}
        incr i
    }
    return $xs
}

# a met2 bus at y over the strips of one role, with a via1 on each
proc strip_bus {name pattern r y x_end} {
    set xs [strips_of $name $pattern $r]
    foreach x $xs {via1 $x $y}
    lappend xs $x_end
    hbar m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.3
}

proc comparator_wiring {} {
    global pair_pattern pair_strips mirror_strips y_ramp y_vbp pitch_x x_tail x_vbp

    # one n-well for the tail source and the input pair, with the pair's tap row below it,
    # and a column of it up to the VDD rail for the tail switch, which leaves XSD a notch of
    # substrate at the left edge. All of it is on VDD: a pair well on the tail would couple
    # the hold node to the tail.
    rect nwell 0 20.2 12.8 31.9
    rect nwell 1.61 31.9 6.2 34.5
    ntap_rail 34.95
    hbar nsd 7.4 12.6 20.6 0.44
    hbar nsc 7.5 12.5 20.6 0.17
    hbar li 7.5 12.5 20.6 0.34
    hbar mcon 7.6 12.4 20.6 0.17
    hbar m1 [expr {[strip XMT 0] - 0.115}] [expr {$pitch_x - 0.3}] 20.6 0.3
    via1 [expr {$pitch_x - 0.3}] 20.6
    line m3 $y_ramp 0.4
    line m3 $y_vbp 0.4

    # tail source: sources down to the VDD bar under it, gates (top contacts) to vbp on
    # the right
    foreach i {0 2} {
        vbar m1 [strip XMT $i] 20.6 [expr {[dv XMT y1] + 0.1}] 0.23
    }
    set xa [expr {[finger XMT 0] - [dv XMT padhw]}]
    hbar m1 $xa [expr {$x_vbp + 0.16}] [dv XMT padt] 0.23
    via1 $x_vbp [dv XMT padt]
    vbar m2 $x_vbp [dv XMT padt] $y_vbp 0.3
    via2 $x_vbp $y_vbp

    # ts: the tail source's drain, the switch's even strips and XSD's drain, and XSD's
    # source to the VSS strap
    set x_ts [strip XSD 1]
    set y_ts [dv XSD cy]
    via1 [strip XMT 1] 30.7
    hbar m2 $x_ts [strip XMT 1] 30.7 0.3
    vbar m2 $x_ts 30.7 $y_ts 0.3
    foreach i {0 2 4 6 8} {via1 [strip XST $i] $y_ts}
    via1 $x_ts $y_ts
    hbar m2 $x_ts [strip XST 8] $y_ts 0.3
    hbar m1 0.3 [strip XSD 0] $y_ts 0.38
    via1 0.3 $y_ts

    # a substrate tap under XSD, on its source
    rect psd 0.35 32.1 1.0 32.6
    blob psc 0.68 32.35 0.085 0.085
    vbar li 0.68 32.15 33.0 0.17

    # tail: the switch's odd strips to a riser right of it, down to the pair's T bus and up
    # to the boost's drains
    foreach i {1 3 5 7} {via1 [strip XST $i] 32.3}
    hbar m2 [strip XST 1] $x_tail 32.3 0.3
    vbar m2 $x_tail 28.0 37.0 0.3

    # pair: source/drain buses over the diffusion
    strip_bus XP $pair_strips T 28.0 $x_tail
    strip_bus XP $pair_strips dA 26.0 $::x_d1
    strip_bus XP $pair_strips dB 24.0 $::x_d2

    # pair gates: A (hold) on met1 bars outside each contact row, joined by a met1
    # column on the left; B (ramp) on li bars further out, joined on the right
    set padb [dv XP padb]
    set padt [dv XP padt]
    set xa_col 7.0
    set xb_col 12.9
    set ya_b [expr {$padb - 0.45}]
    set ya_t [expr {$padt + 0.45}]
    set yb_b [expr {$padb - 0.9}]
    set yb_t [expr {$padt + 0.9}]
    set xs_ab {}
    set xs_at {}
    set xs_bb {}
    set xs_bt {}
    set i 0
    foreach r $pair_pattern {
        set x [finger XP $i]
        set bottom [expr {$i % 2 == 0}]
        if {$r eq "A"} {
            if {$bottom} {
                vbar m1 $x $ya_b $padb 0.23
                lappend xs_ab $x
            } else {
                vbar m1 $x $padt $ya_t 0.23
                lappend xs_at $x
            }
        } elseif {$r eq "B"} {
            # the generator's met1 on a B contact is below minimum area alone
            if {$bottom} {
                vbar li $x $yb_b $padb 0.17
                blob m1 $x $padb 0.145 0.145
                lappend xs_bb $x
            } else {
                vbar li $x $padt $yb_t 0.17
                blob m1 $x $padt 0.145 0.145
                lappend xs_bt $x
            }
        } else {
            # dummy finger: gate, source and drain on the tail
            set s0 [strip XP $i]
            set s1 [strip XP [expr {$i + 1}]]
            if {$bottom} {
                rect m1 [expr {$s0 - 0.115}] [expr {$padb - 0.145}] [expr {$s1 + 0.115}] [expr {[dv XP y1] + 0.3}]
            } else {
                rect m1 [expr {$s0 - 0.115}] [expr {[dv XP y2] - 0.3}] [expr {$s1 + 0.115}] [expr {$padt + 0.145}]
            }
        }
        incr i
    }
    hbar m1 $xa_col [tcl::mathfunc::max {*}$xs_ab] $ya_b 0.23
    hbar m1 $xa_col [tcl::mathfunc::max {*}$xs_at] $ya_t 0.23
    vbar m1 $xa_col $ya_b $ya_t 0.23
    hbar li [expr {[tcl::mathfunc::min {*}$xs_bb] - 0.085}] $xb_col $yb_b 0.17
    hbar li [expr {[tcl::mathfunc::min {*}$xs_bt] - 0.085}] $xb_col $yb_t 0.17
    mcon $xb_col $yb_b
    mcon $xb_col $yb_t
    vbar m1 $xb_col $yb_b $yb_t 0.23
    via1 $xb_col [expr {$yb_t - 0.3}]
    vbar m2 $xb_col [expr {$yb_t - 0.3}] $y_ramp 0.3
    via2 $xb_col $y_ramp

    # mirror: sources straight down to the VSS rail, drains on met2 buses, gates (top
    # contacts) on one li bar to d1, dummy gates to the sources beside them
    ptap_rail 46.3
    foreach x [strips_of XMR $mirror_strips S] {
        vbar m1 $x 46.3 [dv XMR y1] 0.23
    }
    strip_bus XMR $mirror_strips dA 48.8 $::x_d1
    strip_bus XMR $mirror_strips dB 50.8 14.9
    vbar m2 $::x_d1 26.0 48.8 0.3
    vbar m2 $::x_d2 24.0 50.8 0.3
    set padt [dv XMR padt]
    set f1 [finger XMR 1]
    set f8 [finger XMR 8]
    set hw [dv XMR padhw]
    hbar li [expr {$f1 - $hw - 0.02}] [expr {$f8 + $hw + 0.02}] $padt 0.17
    vbar m2 [finger XMR 2] 48.8 $padt 0.3
    via1 [finger XMR 2] $padt
    foreach {i s} {0 0 9 10} {
        set xf [finger XMR $i]
        set xs [strip XMR $s]
        rect li [expr {min($xf, $xs) - 0.085}] [expr {[dv XMR y2] - 0.3}] [expr {max($xf, $xs) + 0.085}] $padt
    }

    # inverters: NMOS sources down to a VSS rail, PMOS sources up to a VDD rail
    ptap_rail 53.6
    rect nwell 0 57.6 $pitch_x $::height
    ntap_rail 61.7
    foreach x [list [strip XI1N 0] [strip XI1N 2] [strip XI2N 0] [strip XI3N 0]] {
        vbar m1 $x 53.6 [expr {[dv XI2N y1] + 0.1}] 0.23
    }
    foreach x [list [strip XI1P 1] [strip XI2P 0] [strip XI3P 0]] {
        vbar m1 $x [expr {[dv XI2P y2] - 0.1}] 61.7 0.23
    }

    # first stage: d2 to the NMOS gate from the right, vbp to the PMOS gate on a met3 riser
    vbar m2 14.9 50.8 [dv XI1N padt] 0.3
    via1 14.9 [dv XI1N padt]
    hbar m1 [expr {[finger XI1N 0] - [dv XI1N padhw]}] 14.9 [dv XI1N padt] 0.23
    vbar m3 15.0 $y_vbp [dv XI1P padb] 0.4
    stack 15.0 [dv XI1P padb] 1 3
    hbar m1 [finger XI1P 0] 15.0 [dv XI1P padb] 0.23

    # o1: first-stage drains to the second stage's gates
    set ygate [expr {([dv XI2N padt] + [dv XI2P padb]) / 2.0}]
    via1 [strip XI1N 1] 55.3
    via1 [strip XI1P 0] 59.1
    hbar m2 11.2 [strip XI1N 1] 55.3 0.3
    hbar m2 11.2 [strip XI1P 0] 59.1 0.3
    vbar m2 11.2 55.3 59.1 0.3
    hbar m2 9.2 11.2 $ygate 0.3

    # second and third stages: gates joined by a met1 column, drains joined on met2 round
    # their left side, each output on to the next stage
    foreach {n p next} {XI2N XI2P XI3N XI3N XI3P {}} {
        set x [dv $n cx]
        vbar m1 $x [dv $n padt] [dv $p padb] 0.23
        blob m1 [expr {$x - 0.2}] $ygate 0.35 0.13
        via1 [expr {$x - 0.3}] $ygate 1
        set xd [strip $n 1]
        set xl [expr {$x - 1.0}]
        set yn [expr {([dv $n y1] + [dv $n y2]) / 2.0}]
        set yp [expr {([dv $p y1] + [dv $p y2]) / 2.0}]
        via1 $xd $yn
        via1 $xd $yp
        hbar m2 $xl $xd $yn 0.3
        hbar m2 $xl $xd $yp 0.3
        vbar m2 $xl $yn $yp 0.3
        if {$next ne ""} {
            hbar m2 [expr {[dv $next cx] - 0.3}] $xl $ygate 0.3
        } else {
            vbar m2 $xl $yp $::height 0.3
        }
    }
}
comparator_wiring

# ---- follower mode: boost, its source switch, gate capacitor, busy inverters, d1 clamp ----
# A band between the tail and the mirror. Everything on busy, pk, bz and bs stays above the
# VDD rail at 34.95, and pk reaches down only to the tail switch's gates at 34.2, about 4 um
# from the hold node.

proc boost_wiring {} {
    global y_busy y_vbp pitch_x x_d1 x_tail

    # one n-well over the band, merged with the tail switch's well below (all on VDD),
    # tapped by its own rail between the boost and the logic
    rect nwell 0 34.5 $pitch_x 42.85
    ntap_rail 40.55

    # gate capacitor's diffusion down to the VDD rail, boost drains to the tail riser
    foreach i {0 1 2} {
        vbar m1 [strip XDG $i] 34.95 [expr {[dv XDG y1] + 0.1}] 0.23
    }
    foreach i {1 3} {via1 [strip XMB $i] 37.0}
    hbar m2 [strip XMB 1] $x_tail 37.0 0.38

    # vbp: one met1 bar over the gate contacts of both, down to the vbp line
    set yg [dv XMB padt]
    hbar m1 [expr {[finger XMB 0] - [dv XMB padhw]}] [expr {[finger XDG 1] + [dv XDG padhw]}] \
        $yg 0.23
    set x [finger XDG 0]
    via1 $x $yg 1
    vbar m2 $x $y_vbp $yg 0.3
    via2 $x $y_vbp

    # logic sources: PMOS down to the band's rail, NMOS up to the mirror's
    foreach {d i} {XPA 0 XPB 0 XSB 0 XSB 2 XSB 4 XSB 6 XSB 8 XSB 10 XSB 12 XSB 14 XSB 16} {
        vbar m1 [strip $d $i] 40.55 [expr {[dv $d y1] + 0.1}] 0.23
    }
    foreach {d i} {XNA 0 XNB 0 XCL 0} {
        vbar m1 [strip $d $i] [expr {[dv $d y2] - 0.1}] 46.3 0.23
    }

    # bs: the switch's odd strips on a met2 bus, down to the boost's sources
    set y [expr {([dv XSB y1] + [dv XSB y2]) / 2.0}]
    foreach i {1 3 5 7 9 11 13 15} {via1 [strip XSB $i] $y}
    hbar m2 [strip XSB 1] [strip XSB 15] $y 0.3
    foreach i {0 2 4} {strip_up XMB $i 39.1}
    hbar m2 [strip XMB 0] [strip XSB 1] 39.1 0.3
    vbar m2 [strip XSB 1] 39.1 $y 0.3

    # gates: each inverter's pair joined in its column; pk on a met1 bar between the
    # contact lines, bz on the PMOS contact line
    foreach {p n} {XPA XNA XPB XNB} {
        vbar m1 [dv $p cx] [dv $p padt] [dv $n padb] 0.23
    }
    set ypk [expr {([dv XPA padt] + [dv XNA padb]) / 2.0}]
    set ybz [dv XSB padt]
    vbar m1 [dv XCL cx] $ypk [dv XCL padb] 0.23

    # busy runs on met4, clear of the ramp and vbp lines below, and drops onto the first
    # column's gates
    line m4 $y_busy 0.4
    set x [expr {[dv XPA cx] - 0.6}]
    hbar m1 $x [dv XPA cx] $y_busy 0.23
    stack $x $y_busy 1 4

    # pk: first inverter's drains, then along its bar to the other gates
    set xd [strip XPA 1]
    set yp [expr {([dv XPA y1] + [dv XPA y2]) / 2.0}]
    set yn [expr {([dv XNA y1] + [dv XNA y2]) / 2.0}]
    via1 $xd $yp
    via1 $xd $yn
    vbar m2 $xd $yp $yn 0.3
    hbar m2 $xd [expr {$xd + 0.58}] $ypk 0.3
    via1 [expr {$xd + 0.58}] $ypk 1
    hbar m1 [expr {$xd + 0.58}] [dv XCL cx] $ypk 0.23

    # pk down the left edge to the gates of the tail switch and XSD on their contact line.
    # The via sits 0.1 um above the line to keep clear of XSD's strips.
    set y [dict get $::contact_lines switch]
    hbar m2 0.75 $xd $yp 0.3
    vbar m2 0.9 [expr {$y + 0.1}] $yp 0.3
    via1 0.9 [expr {$y + 0.1}] 1
    hbar m1 0.71 [expr {[finger XST 7] + [dv XST padhw]}] $y 0.23

    # bz: second inverter's drains to the switch's gate bar
    set xd [strip XPB 1]
    via1 $xd $yp
    via1 $xd $yn
    vbar m2 $xd $yp $yn 0.3
    hbar m2 $xd [expr {$xd + 0.48}] $ybz 0.3
    via1 [expr {$xd + 0.48}] $ybz 1
    hbar m1 [expr {$xd + 0.48}] [expr {[finger XSB 15] + [dv XSB padhw]}] $ybz 0.23

    # clamp drain to d1
    set y [expr {([dv XCL y1] + [dv XCL y2]) / 2.0}]
    via1 [strip XCL 1] $y
    hbar m2 [strip XCL 1] $x_d1 $y 0.3
}
boost_wiring


# ---- the array: 16 cells and an end dummy each side, one orientation, one pitch ----

set ncells 18
load cw_array -silent
for {set i 0} {$i < $ncells} {incr i} {
    set x [g [expr {$i * $pitch_x}]]
    box values ${x}um 0um ${x}um 0um
    getcell $parent child 0 0
}

# dummy cells: window held shut (win to VSS, winb and clr to VDD) and hold cleared to
# vclr; their comparators run like the others, with their outputs left open
foreach i [list 0 [expr {$ncells - 1}]] {
    set x0 [expr {$i * $pitch_x}]
    via1 [expr {$x0 + [dict get $x_pin win]}] $y_vss0
    hbar m3 [expr {$x0 + [dict get $x_pin clr]}] [expr {$x0 + $pitch_x - 0.3}] 0.3 0.4
    foreach x [list [dict get $x_pin clr] [dict get $x_pin winb] [expr {$pitch_x - 0.3}]] {
        via2 [expr {$x0 + $x}] 0.3
    }
}

# ports, labelled on metal in the top cell in the schematic's order; hold<k> names the
# hold nodes for probing
set port_index 0
proc pin {name layer x y {port 1}} {
    global port_index
    switch $layer {
        metal2 {blob m2 $x $y 0.15 0.15}
        metal3 {blob m3 $x $y 0.2 0.2}
        metal4 {blob m4 $x $y 0.2 0.2}
    }
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $name FreeSans 0.2 0 0 0 c $layer
    if {$port} {
        port make [incr port_index]
    }
}
pin in metal3 0.5 $y_in
pin vclr metal3 0.5 $y_vclr
pin ramp metal3 0.5 $y_ramp
pin vbp metal3 0.5 $y_vbp
pin busy metal4 0.5 $y_busy
foreach net {win winb clr} {
    for {set k 0} {$k < 16} {incr k} {
        pin $net$k metal2 [expr {($k + 1) * $pitch_x + [dict get $x_pin $net]}] 0.2
    }
}
for {set k 0} {$k < 16} {incr k} {
    pin comp$k metal2 [expr {($k + 1) * $pitch_x + 5.5}] [expr {$height - 0.2}]
}
pin VDD metal2 [expr {$ncells * $pitch_x - 0.3}] 25.0
pin VSS metal2 0.3 25.0
for {set k 0} {$k < 16} {incr k} {
    pin hold$k metal2 [expr {($k + 1) * $pitch_x + 8.0}] $y_hold 0
}

# every cell to its own .mag, then the GDS of the whole hierarchy
set cells [list cw_array $parent ${parent}_XCH]
foreach d [dict keys $dev] {lappend cells ${parent}_$d}
foreach c $cells {
    load $c
    save $c
}
load cw_array
gds write cw_array.gds
quit -noprompt
