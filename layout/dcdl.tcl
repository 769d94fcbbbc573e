# Delay line dcdl layout

set build build/layout
if {[info exists ::env(LAYOUT_BUILD)]} {set build $::env(LAYOUT_BUILD)}
file mkdir $build

# Rows and tracks (um)
set vss_y 0.0
set nmos_pc 1.375
set tracks {1.80 2.28 2.76}
set pmos_pc 3.12
set pmos_bottom [expr {$pmos_pc + 0.32}]
set pmos_top [expr {$pmos_bottom + 0.84}]
set vdd_y [expr {$pmos_top + 0.48}]
set well_bottom [expr {$pmos_bottom - 0.5}]
set nand3_top [expr {$pmos_bottom + 2.52}]
set tall_vss -5.74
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
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin_label {name layer x y} {
    box [format %.3fum [expr {$x - 0.05}]] [format %.3fum [expr {$y - 0.05}]] \
        [format %.3fum [expr {$x + 0.05}]] [format %.3fum [expr {$y + 0.05}]]
    label $name c $layer
}

# Place a kit transistor, one generated cell for each size
array set device {}
proc transistor {type w side x y} {
    global device
    set key $type/$w/$side
    if {![info exists device($key)]} {
        if {$side eq "top"} {set top 1; set bottom 0} else {set top 0; set bottom 1}
        set device($key) [magic::gencell_makecell sky130::$type w $w l 0.15 nf 1 \
            guard 0 topc $top botc $bottom viagate 0]
    }
    box 0 0 0 0
    getcell $device($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# The pmos gate contact is below the channel, the nmos one above it
proc pmos {w x pc} {transistor sky130_fd_pr__pfet_01v8 $w bottom $x [expr {$pc + $w / 2.0 + 0.14}]}
proc nmos {type w x pc} {transistor $type $w top $x [expr {$pc - $w / 2.0 - 0.12}]}

# Cell frame: local u runs right, or left when mirrored about u = 0.5
proc X {u} {
    global cell_x cell_mirror
    if {$cell_mirror} {return [expr {$cell_x + 1.0 - $u}]}
    return [expr {$cell_x + $u}]
}
proc crect {layer u1 y1 u2 y2} {rect $layer [X $u1] $y1 [X $u2] $y2}

# Note a pin of a net on its track
proc pin {net x} {
    global nets
    dict lappend nets $net $x
}

# Gate input: li from the nmos contact to the pmos contact, m1 strip above the y jog
proc gate_input {u bottom} {
    global nmos_pc pmos_pc
    crect li [expr {$u - 0.085}] $nmos_pc [expr {$u + 0.085}] $pmos_pc
    mcon [X $u] $pmos_pc
    crect m1 [expr {$u - 0.115}] $bottom [expr {$u + 0.115}] [expr {$pmos_pc + 0.145}]
}

# Output: pmos drains joined over the gap, down at u = 0.5, jog left to the nmos drain
proc output {top} {
    global pmos_bottom
    crect m1 0.105 $pmos_bottom 0.895 $top
    crect m1 0.43 1.26 0.57 $pmos_bottom
    crect m1 -0.335 1.26 0.57 1.43
    crect m1 -0.335 1.10 -0.105 1.26
}

# Tie input a (u = 0) or b (u = 1) to the next pmos source
proc tie {input} {
    global pmos_pc pmos_bottom
    if {$input eq "a"} {crect m1 -0.335 $pmos_pc -0.105 $pmos_bottom}
    if {$input eq "b"} {crect m1 1.105 $pmos_pc 1.335 $pmos_bottom}
}

# Lattice NAND2: a next to the output, two separate diffusions per type
proc nand2 {x mirror a b y {tied ""}} {
    global cell_x cell_mirror nmos_pc pmos_pc pmos_top vdd_y
    set cell_x $x
    set cell_mirror $mirror
    foreach u {0 1.0} {
        pmos 0.84 [X $u] $pmos_pc
        nmos sky130_fd_pr__nfet_01v8 0.65 [X $u] $nmos_pc
    }

    # Rails, drains and the series node
    crect m1 -0.335 $pmos_top -0.105 [expr {$vdd_y - 0.24}]
    crect m1 1.105 $pmos_top 1.335 [expr {$vdd_y - 0.24}]
    crect m1 1.105 0.24 1.335 0.45
    crect m1 0.105 0.45 0.895 1.10
    output $pmos_top

    # Inputs
    gate_input 0 1.58
    gate_input 1.0 1.26
    if {$tied ne ""} {tie $tied}

    # Pins on the tracks
    if {$a ne ""} {pin $a [X 0]}
    if {$b ne ""} {pin $b [X 1.0]}
    if {$y ne ""} {pin $y [X 0.5]}
}

# Return NAND3: three pmos in parallel, three low-Vt nmos in series with a next to y
proc nand3 {x a b c y {tied ""}} {
    global cell_x cell_mirror nmos_pc pmos_pc pmos_bottom nand3_top tall_vss tall_vdd
    set cell_x $x
    set cell_mirror 0
    foreach u {0 1.0 2.0} {
        pmos 2.52 [X $u] $pmos_pc
        nmos sky130_fd_pr__nfet_01v8_lvt 6.30 [X $u] $nmos_pc
    }

    # Sources to the rails, series nodes
    set vdd_bottom [expr {$tall_vdd - 0.24}]
    foreach u {-0.22 1.22 1.78} {
        crect m1 [expr {$u - 0.115}] $nand3_top [expr {$u + 0.115}] $vdd_bottom
    }
    crect m1 2.105 [expr {$tall_vss + 0.24}] 2.335 -5.20
    crect m1 0.105 -5.20 0.895 1.10
    crect m1 1.105 -5.20 1.895 1.10

    # Output, with the third pmos drain joined by li over the top
    set strap [expr {$nand3_top + 0.21}]
    output $nand3_top
    crect li 0.695 $nand3_top 0.865 [expr {$strap + 0.17}]
    crect li 2.135 $nand3_top 2.305 [expr {$strap + 0.17}]
    crect li 0.695 $strap 2.305 [expr {$strap + 0.17}]

    # Inputs
    gate_input 0 1.58
    gate_input 1.0 1.26
    gate_input 2.0 1.26
    if {$tied eq "c"} {crect m1 1.665 $pmos_pc 1.895 $pmos_bottom}

    pin $a [X 0]
    pin $b [X 1.0]
    if {$y ne ""} {pin $y [X 0.5]}
}

# Fine switch gate: contact, then a via up to the bit line on m2
proc switch_gate {x pc} {
    mcon $x $pc
    rect m1 [expr {$x - 0.145}] [expr {$pc - 0.115}] [expr {$x + 0.145}] [expr {$pc + 0.08}]
    via1 $x [expr {$pc + 0.24}]
}

# Fine unit: one low-Vt switch, drain on the node bus, far drain left open
proc fine_unit {x bottom w node} {
    nmos sky130_fd_pr__nfet_01v8_lvt $w $x [expr {$bottom + $w + 0.275}]
    piece $node m1 [expr {$x - 0.335}] [expr {$bottom - 0.17}] [expr {$x - 0.105}] $bottom
    switch_gate $x [expr {$bottom + $w + 0.275}]
    return [expr {$bottom + $w + 0.515}]
}

# Fine segment: switch and gate-high load device, the three open diffusions joined
proc fine_segment {x bottom switch load node vdd_line} {
    set type sky130_fd_pr__nfet_01v8_lvt
    nmos $type $switch $x [expr {$bottom + $switch + 0.275}]
    set load_pc [expr {$bottom + $load + 0.275}]
    nmos $type $load [expr {$x + 1.0}] $load_pc
    piece $node m1 [expr {$x - 0.335}] [expr {$bottom - 0.17}] [expr {$x - 0.105}] $bottom
    rect m1 [expr {$x + 0.105}] $bottom [expr {$x + 1.335}] [expr {$bottom + $switch}]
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
set out_y 4.9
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
piece in m1 $first_unit [expr {$osc_bottom - 0.40}] [expr {$riser_in + 0.115}] [expr {$osc_bottom - 0.17}]
piece out m1 $first_ring [expr {$ring_bottom - 0.40}] [expr {$riser_out + 0.115}] [expr {$ring_bottom - 0.17}]
piece tap m1 $first_ring [expr {$tap_bottom - 0.40}] [expr {$riser_tap + 0.115}] [expr {$tap_bottom - 0.17}]
piece in m1 [expr {$riser_in - 0.115}] [expr {$osc_bottom - 0.40}] [expr {$riser_in + 0.115}] [lindex $tracks 1]
piece out m1 [expr {$riser_out - 0.115}] [expr {$ring_bottom - 0.40}] [expr {$riser_out + 0.115}] $out_y
piece tap m1 [expr {$riser_tap - 0.115}] [expr {$tap_bottom - 0.40}] [expr {$riser_tap + 0.115}] [lindex $tracks 0]
pin in $riser_in
pin tap $riser_tap
pin_label in m1 [expr {$first_unit + 0.1}] [expr {$osc_bottom - 0.285}]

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
nand3 $nand3_out r1 x0 gate ""

# Ring output over the NAND3 pmos to its riser, which leaves the third track to r1
via1 $riser_out $out_y
via1 [expr {$nand3_out + 0.5}] $out_y
piece out m2 $riser_out [expr {$out_y - 0.07}] [expr {$nand3_out + 0.5}] [expr {$out_y + 0.07}]
pin_label gate m1 [expr {$nand3_out + 2.0}] 1.35

# Rails of the array and NAND3 columns
rail psub 0.0 [expr {$boundary + 0.48}] $tall_vss
rail nsub 0.0 [expr {$boundary + 0.48}] $tall_vdd
rect nwell 0.0 [expr {$tall_vdd - 0.49}] [expr {$boundary + 0.48}] [expr {$tall_vdd + 0.56}]
rect nwell [expr {$nand3_tap - 0.6}] $well_bottom [expr {$boundary + 0.48}] [expr {$tall_vdd + 0.56}]
pin_label vss m1 1.0 $tall_vss
pin_label vdd m1 1.0 $tall_vdd

# Rails of the coarse row, joined to the tall rails at the boundary
rail psub $boundary $end_x $vss_y
rail nsub $boundary $end_x $vdd_y
rect nwell [expr {$nand3_tap - 0.6}] $well_bottom $end_x [expr {$vdd_y + 0.46}]
rect m1 $boundary $tall_vss [expr {$boundary + 0.48}] [expr {$vss_y + 0.24}]
rect m1 $boundary [expr {$vdd_y - 0.24}] [expr {$boundary + 0.48}] $tall_vdd

# Element 0: turn and forward only
nand2 $element0 0 in s0 x0
nand2 [expr {$element0 + 2}] 0 in t0 a1
pin_label s0 m1 [expr {$element0 + 1.0}] 1.35
pin_label t0 m1 [expr {$element0 + 3.0}] 1.35

# Element 1: the return is two lattice NAND2 in parallel, series nodes joined on m2 and
# outputs joined on m2 over the pmos, so that r1 ends before r2 begins on their track
set e $element1
nand2 $e 0 a1 s1 x1
nand2 [expr {$e + 2}] 0 x1 "" "" b
nand2 [expr {$e + 4}] 1 r2 x1 r1
nand2 [expr {$e + 6}] 1 r2 x1 ""
set middle [expr {($pmos_bottom + $pmos_top) / 2}]
via1 [expr {$e + 4.5}] $middle
via1 [expr {$e + 6.5}] $middle
piece r1 m2 [expr {$e + 4.5}] [expr {$middle - 0.07}] [expr {$e + 6.5}] [expr {$middle + 0.07}]
nand2 [expr {$e + 8}] 0 a1 t1 a2
via1 [expr {$e + 4.5}] 0.775
via1 [expr {$e + 6.5}] 0.775
rect m2 [expr {$e + 4.5}] 0.705 [expr {$e + 6.5}] 0.845
pin_label s1 m1 [expr {$e + 1.0}] 1.35
pin_label t1 m1 [expr {$e + 9.0}] 1.35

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
    pin_label s$i m1 [expr {$e + 3.0}] 1.35
    pin_label t$i m1 [expr {$e + 9.0}] 1.35
}

# Last forward output loaded by two dummies
set e [expr {$last_element + 10.0}]
nand2 $e 0 a16 "" "" b
nand2 [expr {$e + 2}] 0 a16 "" "" b

# Tracks: x on the lowest, then the forward chain, then the return chain.
# A net with one pin is a port on its gate strip and gets no track.
set track_of [dict create in 1 tap 0 r1 2]
dict for {net xs} $nets {
    if {[llength $xs] < 2} continue
    if {[dict exists $track_of $net]} {
        set t [dict get $track_of $net]
    } elseif {[string match x* $net]} {
        set t 0
    } elseif {[string match a* $net]} {
        set t 1
    } else {
        set t 2
    }
    set y [lindex $tracks $t]
    set xs [lsort -real $xs]
    foreach x $xs {via1 $x $y}
    piece $net m2 [lindex $xs 0] [expr {$y - 0.07}] [lindex $xs end] [expr {$y + 0.07}]
}
pin_label out m2 [expr {$riser_out + 0.5}] $out_y
pin_label tap m2 [expr {$riser_tap + 0.5}] [lindex $tracks 0]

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
