# Delay line dcdl layout

set build build/layout
if {[info exists ::env(LAYOUT_BUILD)]} {set build $::env(LAYOUT_BUILD)}
file mkdir $build

# Coarse row (um): one gate contact row shared by the pmos and nmos of each input
set vss_y 0.0
set nmos_bottom 0.63
set nmos_top [expr {$nmos_bottom + 0.65}]
set gate_y [expr {$nmos_top + 0.275}]
set pmos_bottom [expr {$gate_y + 0.32}]
set pmos_top [expr {$pmos_bottom + 0.84}]
set pmos_middle [expr {($pmos_bottom + $pmos_top) / 2}]
set vdd_y [expr {$pmos_top + 0.48}]

# Tracks on m3 over the row, spaced to keep the coupling between the chains low
set tracks {0.90 1.90 2.90 3.90}

# NAND3 columns: contacts below and above the tracks
set nand3_gate_n 0.45
set nand3_nmos_top [expr {$nand3_gate_n - 0.275}]
set nand3_nmos_bottom [expr {$nand3_nmos_top - 6.30}]
set nand3_gate_p 4.20
set nand3_pmos_bottom [expr {$nand3_gate_p + 0.32}]
set nand3_pmos_widths {2.52 3.78 2.52}
set nand3_top [expr {$nand3_pmos_bottom + [tcl::mathfunc::max {*}$nand3_pmos_widths]}]
set tall_vss [expr {$nand3_nmos_bottom - 0.54}]
set tall_vdd [expr {$nand3_top + 0.75}]

set lengths [dict create]
set nets [dict create]

# Draw one rectangle, corners in any order
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
    paint $layer
}

# Draw a wire piece and add its length to the net
proc piece {net layer x1 y1 x2 y2} {
    global lengths
    rect $layer $x1 $y1 $x2 $y2
    set length [expr {max(abs($x2 - $x1), abs($y2 - $y1))}]
    if {[dict exists $lengths $net]} {
        dict set lengths $net [expr {[dict get $lengths $net] + $length}]
    } else {
        dict set lengths $net $length
    }
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pin_label {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# Place a kit transistor, one generated cell for each size
array set device {}
proc transistor {type w side x y {options {}}} {
    global device
    set key $type/$w/$side/$options
    if {![info exists device($key)]} {
        if {$side eq "top"} {set top 1; set bottom 0} else {set top 0; set bottom 1}
        set device($key) [magic::gencell_makecell sky130::$type w $w l 0.15 nf 1 \
            guard 0 topc $top botc $bottom viagate 0 dev_sub_type "" {*}$options]
    }
    box 0 0 0 0
    getcell $device($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# The pmos gate contact is below its diffusion, the nmos one above it.
# The pmos is drawn without its own n-well, which would reach the nmos of the
# shared gate contact; the row's well is drawn instead.
proc pmos {w x pc {options {}}} {transistor sky130_fd_pr__pfet_01v8 $w bottom $x [expr {$pc + $w / 2.0 + 0.14}] $options}
proc nmos {type w x pc {options {}}} {transistor $type $w top $x [expr {$pc - $w / 2.0 - 0.12}] $options}

# Cell frame: local u runs right, or left when mirrored about u = 0.5
proc X {u} {
    global cell_x cell_mirror
    if {$cell_mirror} {return [expr {$cell_x + 1.0 - $u}]}
    return [expr {$cell_x + $u}]
}
proc crect {layer u1 y1 u2 y2} {rect $layer [X $u1] $y1 [X $u2] $y2}

# Note a pin of a net, reached on m1 at x, y
proc pin {net x y} {
    global nets
    dict lappend nets $net [list $x $y]
}

# NAND3 gate input: li from the nmos contact to the pmos contact, m1 strip above the y jog
proc gate_input {u bottom} {
    global nand3_gate_n nand3_gate_p
    crect li [expr {$u - 0.085}] $nand3_gate_n [expr {$u + 0.085}] $nand3_gate_p
    mcon [X $u] $nand3_gate_p
    crect m1 [expr {$u - 0.115}] $bottom [expr {$u + 0.115}] [expr {$nand3_gate_p + 0.145}]
}

# Tie input a (u = 0) or b (u = 1) to the next pmos source
proc tie {input from to} {
    if {$input eq "a"} {crect m1 -0.335 $from -0.035 $to}
    if {$input eq "b"} {crect m1 1.035 $from 1.335 $to}
}

# Lattice NAND2, a next to the output: pmos vdd|a|y y|b|vdd, nmos mid|a|y mid|b|vss.
# Only the rail contacts get m1. The output and the series node stay on li, which
# keeps the kit's m1 drain bars, and their coupling across each gate, off the line nodes.
proc nand2 {x mirror a b y {tied ""}} {
    global cell_x cell_mirror vss_y nmos_bottom nmos_top gate_y pmos_bottom pmos_top pmos_middle vdd_y
    set cell_x $x
    set cell_mirror $mirror
    if {$mirror} {set inner viadrn; set outer viasrc} else {set inner viasrc; set outer viadrn}
    pmos 0.84 [X 0] $gate_y [list $inner 0]
    pmos 0.84 [X 1.0] $gate_y [list $outer 0]
    nmos sky130_fd_pr__nfet_01v8 0.65 [X 0] $gate_y {viasrc 0 viadrn 0}
    nmos sky130_fd_pr__nfet_01v8 0.65 [X 1.0] $gate_y [list $outer 0]

    # Sources to the rails
    crect m1 -0.335 $pmos_top -0.105 [expr {$vdd_y - 0.24}]
    crect m1 1.105 $pmos_top 1.335 [expr {$vdd_y - 0.24}]
    crect m1 1.105 [expr {$vss_y + 0.24}] 1.335 $nmos_bottom

    # Series node on li under the nmos
    set strap [expr {$nmos_bottom - 0.37}]
    crect li -0.305 $strap 0.865 [expr {$strap + 0.17}]
    crect li -0.305 $strap -0.135 $nmos_bottom
    crect li 0.695 $strap 0.865 $nmos_bottom

    # Output on li: pmos drains joined, down to the nmos drain between the gate contacts
    crect li 0.135 [expr {$pmos_bottom - 0.02}] 0.865 [expr {$pmos_top + 0.02}]
    crect li 0.335 $nmos_top 0.505 $pmos_bottom
    crect li 0.135 [expr {$nmos_top - 0.3}] 0.505 [expr {$nmos_top + 0.02}]
    if {$y ne ""} {mcon [X 0.5] $pmos_middle}

    # Inputs on the shared gate contacts
    mcon [X 0] $gate_y
    crect m1 -0.145 [expr {$gate_y - 0.115}] 0.145 [expr {$gate_y + 0.115}]
    mcon [X 1.0] $gate_y
    crect m1 0.855 [expr {$gate_y - 0.115}] 1.235 [expr {$gate_y + 0.115}]
    if {$tied ne ""} {tie $tied [expr {$gate_y - 0.115}] $pmos_bottom}

    if {$a ne ""} {pin $a [X -0.14] $gate_y}
    if {$b ne ""} {pin $b [X 1.14] $gate_y}
    if {$y ne ""} {pin $y [X 0.5] $pmos_middle}
}

# Return NAND3: three pmos in parallel, three low-Vt nmos in series with a next to y.
# The pmos of input b (x0) is wider than the others, so each pmos top is its own.
proc nand3 {x a b c y {tied ""}} {
    global cell_x cell_mirror nand3_gate_n nand3_gate_p nand3_nmos_top nand3_nmos_bottom \
        nand3_pmos_bottom nand3_pmos_widths nand3_top tall_vss tall_vdd
    set cell_x $x
    set cell_mirror 0
    foreach u {0 1.0 2.0} w $nand3_pmos_widths {
        pmos $w [X $u] $nand3_gate_p
        nmos sky130_fd_pr__nfet_01v8_lvt 6.30 [X $u] $nand3_gate_n
    }
    set width_c [lindex $nand3_pmos_widths 2]

    # Sources to the rails, series nodes
    foreach u {-0.22 1.22 1.78} w $nand3_pmos_widths {
        crect m1 [expr {$u - 0.115}] [expr {$nand3_pmos_bottom + $w}] [expr {$u + 0.115}] [expr {$tall_vdd - 0.24}]
    }
    crect m1 2.105 [expr {$tall_vss + 0.24}] 2.335 $nand3_nmos_bottom
    crect m1 0.105 $nand3_nmos_bottom 0.895 $nand3_nmos_top
    crect m1 1.105 $nand3_nmos_bottom 1.895 $nand3_nmos_top

    # Output: down at u = 0.5, jog left to the nmos drain, third pmos drain joined by li
    set jog [expr {$nand3_nmos_top + 0.16}]
    crect m1 0.105 $nand3_pmos_bottom 0.895 $nand3_top
    crect m1 0.43 $jog 0.57 $nand3_pmos_bottom
    crect m1 -0.335 $jog 0.57 [expr {$jog + 0.17}]
    crect m1 -0.335 $nand3_nmos_top -0.105 $jog
    set strap [expr {$nand3_top + 0.21}]
    crect li 0.695 $nand3_top 0.865 [expr {$strap + 0.17}]
    crect li 2.135 [expr {$nand3_pmos_bottom + $width_c}] 2.305 [expr {$strap + 0.17}]
    crect li 0.695 $strap 2.305 [expr {$strap + 0.17}]

    # Inputs
    gate_input 0 [expr {$jog + 0.32}]
    gate_input 1.0 $jog
    gate_input 2.0 $jog
    if {$tied eq "c"} {crect m1 1.665 $nand3_gate_p 1.895 $nand3_pmos_bottom}

    pin $a [X -0.14] {}
    pin $b [X 1.14] {}
    if {$y ne ""} {pin $y [X 0.5] {}}
}

# Fine switch gate: contact, then a via up to the bit line on m2
proc switch_gate {x pc} {
    mcon $x $pc
    rect m1 [expr {$x - 0.145}] [expr {$pc - 0.115}] [expr {$x + 0.145}] [expr {$pc + 0.37}]
    via1 $x [expr {$pc + 0.24}]
}

# Fine unit: one low-Vt switch, drain on the node bus, far drain left open on li
proc fine_unit {x bottom w node} {
    nmos sky130_fd_pr__nfet_01v8_lvt $w $x [expr {$bottom + $w + 0.275}] {viasrc 0}
    piece $node m1 [expr {$x - 0.335}] [expr {$bottom - 0.62}] [expr {$x - 0.105}] $bottom
    switch_gate $x [expr {$bottom + $w + 0.275}]
    return [expr {$bottom + $w + 0.515}]
}

# Fine segment: switch and gate-high load device. The three open diffusions have no m1 and
# are joined on li under the devices, because their coupling to the node stays when the
# switch is off and eats into the fine range.
proc fine_segment {x bottom switch load node vdd_line} {
    set type sky130_fd_pr__nfet_01v8_lvt
    nmos $type $switch $x [expr {$bottom + $switch + 0.275}] {viasrc 0}
    set load_pc [expr {$bottom + $load + 0.275}]
    nmos $type $load [expr {$x + 1.0}] $load_pc {viasrc 0 viadrn 0}
    piece $node m1 [expr {$x - 0.335}] [expr {$bottom - 0.62}] [expr {$x - 0.105}] $bottom
    set strap [expr {$bottom - 0.39}]
    rect li [expr {$x + 0.135}] $strap [expr {$x + 1.305}] [expr {$strap + 0.17}]
    foreach u {0.22 0.78 1.22} {
        rect li [expr {$x + $u - 0.085}] $strap [expr {$x + $u + 0.085}] $bottom
    }
    switch_gate $x [expr {$bottom + $switch + 0.275}]
    mcon [expr {$x + 1.0}] $load_pc
    rect m1 [expr {$x + 0.855}] [expr {$load_pc - 0.115}] [expr {$x + 1.145}] [expr {$vdd_line + 0.1}]
    return [expr {$bottom + $switch + 0.515}]
}

# Tap strip under a rail, li and m1 on top
proc tap_strip {type x1 x2 yc} {
    rect ${type}diff [expr {$x1 + 0.3}] [expr {$yc - 0.17}] [expr {$x2 - 0.3}] [expr {$yc + 0.17}]
    rect ${type}diffcont [expr {$x1 + 0.42}] [expr {$yc - 0.085}] [expr {$x2 - 0.42}] [expr {$yc + 0.085}]
    rect li [expr {$x1 + 0.1}] [expr {$yc - 0.085}] [expr {$x2 - 0.1}] [expr {$yc + 0.085}]
}
proc rail {type x1 x2 yc} {
    tap_strip $type $x1 $x2 $yc
    rect mcon [expr {$x1 + 0.25}] [expr {$yc - 0.085}] [expr {$x2 - 0.25}] [expr {$yc + 0.085}]
    rect m1 $x1 [expr {$yc - 0.24}] $x2 [expr {$yc + 0.24}]
}

cellname create dcdl
load dcdl
box 0 0 0 0

# Floorplan, x from the line entry
set array_x 1.5
set riser_in [expr {$array_x + 45.0}]
set riser_out [expr {$riser_in + 0.5}]
set riser_tap [expr {$riser_in + 1.0}]
set nand3_tap 49.0
set nand3_out 52.0
set boundary 54.6
set element0 55.7
set element1 59.7
set last_element [expr {$element1 + 14 * 10.0}]
set end_x [expr {$last_element + 10.0 + 2.0 + 1.7}]

# Fine rows: osc on top, then ring and tap, each with its bus below and vdd line above
set osc_bottom 1.9
set ring_bottom -1.25
set tap_bottom -4.4
set osc_vdd [expr {$osc_bottom + 2.83}]
set ring_vdd [expr {$ring_bottom + 1.83}]
set tap_vdd [expr {$tap_bottom + 1.83}]
set array_end [expr {$array_x + 44.5}]
set bit_top [expr {$tall_vdd - 0.4}]

# Osc units
set bits_osc {1 2 3 4 6 7 8 9 11 12 13 14}
set column 0
foreach k $bits_osc {
    set x [expr {$array_x + $column}]
    set low [fine_unit $x $osc_bottom 0.50 in]
    rect m2 [expr {$x - 0.07}] $low [expr {$x + 0.07}] $bit_top
    pin_label f$k m2 $x [expr {$bit_top - 0.1}]
    incr column
}

# Ring and tap units
foreach k {0 5 10} {
    set x [expr {$array_x + $column}]
    fine_unit $x $ring_bottom 0.42 out
    set low [fine_unit $x $tap_bottom 0.42 tap]
    rect m2 [expr {$x - 0.07}] $low [expr {$x + 0.07}] $bit_top
    pin_label f$k m2 $x [expr {$bit_top - 0.1}]
    incr column
}

# Segments: ten osc units, six ring units, six tap units
for {set k 15} {$k < 30} {incr k} {
    set x [expr {$array_x + 15 + 2 * ($k - 15)}]
    fine_segment $x $osc_bottom 2.00 2.28 in $osc_vdd
    fine_segment $x $ring_bottom 1.00 1.14 out $ring_vdd
    set low [fine_segment $x $tap_bottom 1.00 1.14 tap $tap_vdd]
    rect m2 [expr {$x - 0.07}] $low [expr {$x + 0.07}] $bit_top
    pin_label f$k m2 $x [expr {$bit_top - 0.1}]
}

# Node buses and their risers to the tracks
set first_unit [expr {$array_x - 0.335}]
set first_ring [expr {$array_x + 12 - 0.335}]
piece in m1 $first_unit [expr {$osc_bottom - 0.85}] [expr {$riser_in + 0.115}] [expr {$osc_bottom - 0.62}]
piece out m1 $first_ring [expr {$ring_bottom - 0.85}] [expr {$riser_out + 0.115}] [expr {$ring_bottom - 0.62}]
piece tap m1 $first_ring [expr {$tap_bottom - 0.85}] [expr {$riser_tap + 0.115}] [expr {$tap_bottom - 0.62}]
piece in m1 [expr {$riser_in - 0.16}] [lindex $tracks 0] [expr {$riser_in + 0.16}] [expr {$osc_bottom - 0.62}]
piece out m1 [expr {$riser_out - 0.115}] [expr {$ring_bottom - 0.85}] [expr {$riser_out + 0.115}] [lindex $tracks 2]
piece tap m1 [expr {$riser_tap - 0.115}] [expr {$tap_bottom - 0.85}] [expr {$riser_tap + 0.115}] [lindex $tracks 1]
pin in $riser_in {}
pin out $riser_out {}
pin tap $riser_tap {}
pin_label in m1 [expr {$first_unit + 0.1}] [expr {$osc_bottom - 0.735}]

# Fine vdd lines, joined on m2 at the left edge
foreach line [list $osc_vdd $ring_vdd $tap_vdd] {
    rect m1 0.55 $line $array_end [expr {$line + 0.23}]
    via1 0.76 [expr {$line + 0.115}]
}
via1 0.76 $tall_vdd
rect m2 0.69 [expr {$tap_vdd + 0.115}] 0.83 $tall_vdd

# Substrate taps in the array, joined on li to the bottom rail
tap_strip psub 0.0 $array_end [expr {$osc_bottom - 0.78}]
tap_strip psub 0.0 $array_end [expr {$ring_bottom - 0.78}]
rect li 0.1 [expr {$tall_vss - 0.085}] 0.4 [expr {$osc_bottom - 0.695}]

# Return NAND3 pair
nand3 $nand3_tap r1 x0 vdd tap c
nand3 $nand3_out r1 x0 gate out
pin_label gate m1 [expr {$nand3_out + 2.0}] [expr {$nand3_nmos_top + 0.3}]

# Rails of the array and NAND3 columns
rail psub 0.0 [expr {$boundary + 0.48}] $tall_vss
rail nsub 0.0 [expr {$boundary + 0.48}] $tall_vdd
rect nwell 0.0 [expr {$tall_vdd - 0.49}] [expr {$boundary + 0.48}] [expr {$tall_vdd + 0.56}]
rect nwell [expr {$nand3_tap - 0.6}] [expr {$pmos_bottom - 0.18}] [expr {$boundary + 1.0}] \
    [expr {$tall_vdd + 0.56}]
pin_label vss m1 1.0 $tall_vss
pin_label vdd m1 1.0 $tall_vdd

# Rails of the coarse row, joined to the tall rails at the boundary
rail psub $boundary $end_x $vss_y
rail nsub $boundary $end_x $vdd_y
rect nwell $boundary [expr {$pmos_bottom - 0.18}] $end_x [expr {$vdd_y + 0.46}]
rect m1 $boundary $tall_vss [expr {$boundary + 0.48}] [expr {$vss_y + 0.24}]
rect m1 $boundary [expr {$vdd_y - 0.24}] [expr {$boundary + 0.48}] $tall_vdd

# Element 0: turn and forward only
set port_x 1.13
nand2 $element0 0 in s0 x0
nand2 [expr {$element0 + 2}] 0 in t0 a1
pin_label s0 m1 [expr {$element0 + $port_x}] $gate_y
pin_label t0 m1 [expr {$element0 + 2 + $port_x}] $gate_y

# Element 1: the return is two lattice NAND2 in parallel, their series nodes joined on li
set e $element1
nand2 $e 0 a1 s1 x1
nand2 [expr {$e + 2}] 0 x1 "" "" b
nand2 [expr {$e + 4}] 1 r2 x1 r1
nand2 [expr {$e + 6}] 1 r2 x1 r1
nand2 [expr {$e + 8}] 0 a1 t1 a2
set strap [expr {$nmos_bottom - 0.37}]
rect li [expr {$e + 5.0}] $strap [expr {$e + 6.2}] [expr {$strap + 0.17}]
pin_label s1 m1 [expr {$e + $port_x}] $gate_y
pin_label t1 m1 [expr {$e + 8 + $port_x}] $gate_y

# Elements 2 to 15: dummy r, turn, dummy x, return (mirrored), forward
for {set i 2} {$i < 16} {incr i} {
    set e [expr {$element1 + 10.0 * ($i - 1)}]
    set next [expr {$i + 1}]
    if {$i == 15} {set rnext ""; set tied a} else {set rnext r$next; set tied ""}
    nand2 $e 0 r$i "" "" b
    nand2 [expr {$e + 2}] 0 a$i s$i x$i
    nand2 [expr {$e + 4}] 0 x$i "" "" b
    nand2 [expr {$e + 6}] 1 $rnext x$i r$i $tied
    nand2 [expr {$e + 8}] 0 a$i t$i a$next
    pin_label s$i m1 [expr {$e + 2 + $port_x}] $gate_y
    pin_label t$i m1 [expr {$e + 8 + $port_x}] $gate_y
}

# Last forward output loaded by two dummies
set e [expr {$last_element + 10.0}]
nand2 $e 0 a16 "" "" b
nand2 [expr {$e + 2}] 0 a16 "" "" b

# Tracks: the forward chain, x, the return chain, r1. Each pin is a via to m2 and a
# stub up or down to a via onto its track. A net with one pin is a port and has no track.
set track_of [dict create in 0 tap 1 out 2 r1 3]
dict for {net pins} $nets {
    if {[llength $pins] < 2} continue
    if {[dict exists $track_of $net]} {
        set t [dict get $track_of $net]
    } elseif {[string match a* $net]} {
        set t 0
    } elseif {[string match x* $net]} {
        set t 1
    } else {
        set t 2
    }
    set y [lindex $tracks $t]
    set xs {}
    foreach pin $pins {
        lassign $pin x from
        if {$from eq ""} {set from $y}
        via1 $x $from
        if {abs($from - $y) > 0.5} {
            piece $net m2 [expr {$x - 0.07}] $from [expr {$x + 0.07}] $y
        } else {
            piece $net m2 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $y
        }
        via2 $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    piece $net m3 [lindex $xs 0] [expr {$y - 0.15}] [lindex $xs end] [expr {$y + 0.15}]
}
pin_label out m3 [expr {$riser_out + 0.5}] [lindex $tracks 2]
pin_label tap m3 [expr {$riser_tap + 0.5}] [lindex $tracks 1]

# Drawn wire lengths
set report [open $build/dcdl-wires.txt w]
foreach net [lsort -dictionary [dict keys $lengths]] {
    puts $report [format "%-6s %7.2f" $net [dict get $lengths $net]]
}
close $report

# Write the layout
select top cell
puts "dcdl: [llength [cellname list children dcdl]] device cells, box [box size]"
gds write $build/dcdl.gds
puts "dcdl: wrote $build/dcdl.gds"
if {![info exists dcdl_keep_open]} {quit -noprompt}
