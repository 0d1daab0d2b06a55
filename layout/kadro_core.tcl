set gds build/layout/kadro_core.gds

# device sizes, w and l in um
set sizes {
    det.xn5         nfet_01v8           2     4
    det.xpu         pfet_01v8           0.42  0.35
    det.xpi         pfet_01v8           0.84  0.5
    det.xni         nfet_01v8           0.42  0.5
    dummy.xn5       nfet_01v8           2     4
    switch.xps1     pfet_01v8_lvt       4     0.35
    switch.xps2     pfet_01v8_lvt       4     0.35
    switch.xnd1     nfet_01v8           1     0.5
    switch.xnd2     nfet_01v8           1     0.5
    cap.unit        cap_mim_m3_1        24.2  24.2
    latch.xpe       pfet_01v8           0.84  0.35
    latch.xne       nfet_01v8           0.42  0.15
    latch.xpr1      pfet_01v8           0.84  0.35
    latch.xpr2      pfet_01v8           0.84  0.35
    latch.xnr1      nfet_01v8           0.42  0.15
    latch.xnr2      nfet_01v8           0.42  0.15
    latch.xpq1      pfet_01v8           1.26  0.35
    latch.xpq2      pfet_01v8           1.26  0.35
    latch.xpq3      pfet_01v8           1.26  0.35
    latch.xnq1      nfet_01v8           0.42  0.15
    latch.xnq2      nfet_01v8           0.42  0.15
    latch.xnq3      nfet_01v8           0.42  0.15
    latch.xpb1      pfet_01v8           0.84  0.35
    latch.xpb2      pfet_01v8           0.84  0.35
    latch.xpb3      pfet_01v8           0.84  0.35
    latch.xnb1      nfet_01v8           0.42  0.15
    latch.xnb2      nfet_01v8           0.42  0.15
    latch.xnb3      nfet_01v8           0.42  0.15
    latch.xpd1      pfet_01v8           0.42  1
    latch.xnd1      nfet_01v8           0.42  1
    latch.xpd2      pfet_01v8           0.42  1
    latch.xnd2      nfet_01v8           0.42  1
    latch.xpd3      pfet_01v8           0.42  1
    latch.xnd3      nfet_01v8           0.42  1
    latch.xpd4      pfet_01v8           0.42  1
    latch.xnd4      nfet_01v8           0.42  1
    latch.xpd5      pfet_01v8           0.42  1
    latch.xnd5      nfet_01v8           0.42  1
    latch.xpd6      pfet_01v8           0.42  1
    latch.xnd6      nfet_01v8           0.42  1
    latch.xpf1      pfet_01v8           0.84  0.35
    latch.xpf2      pfet_01v8           0.84  0.35
    latch.xnf1      nfet_01v8           0.42  0.15
    latch.xnf2      nfet_01v8           0.42  0.15
    latch.xpg1      pfet_01v8           0.84  0.35
    latch.xpg2      pfet_01v8           0.84  0.35
    latch.xpg3      pfet_01v8           0.84  0.35
    latch.xng1      nfet_01v8           0.42  0.15
    latch.xng2      nfet_01v8           0.42  0.15
    latch.xng3      nfet_01v8           0.42  0.15
    latch.xph1      pfet_01v8           0.84  0.35
    latch.xnh1      nfet_01v8           0.42  0.15
    latch.xpk1      pfet_01v8           0.84  0.35
    latch.xpk2      pfet_01v8           0.84  0.35
    latch.xnk1      nfet_01v8           0.42  0.15
    latch.xnk2      nfet_01v8           0.42  0.15
    latch.xpm1      pfet_01v8           0.84  0.35
    latch.xpm2      pfet_01v8           0.84  0.35
    latch.xnm1      nfet_01v8           0.42  0.15
    latch.xnm2      nfet_01v8           0.42  0.15
    latch.xpm3      pfet_01v8           0.84  0.35
    latch.xnm3      nfet_01v8           0.42  0.15
    latch.xpo1      pfet_01v8           0.84  0.35
    latch.xno1      nfet_01v8           0.42  0.15
    latch.xpo2      pfet_01v8           1.68  0.35
    latch.xno2      nfet_01v8           0.84  0.15
    ref.xn1         nfet_01v8           2     4
    ref.xn2         nfet_01v8_lvt       8     1
    ref.xp1c        pfet_01v8_lvt       64    2
    ref.xp1         pfet_01v8_lvt       80    16
    ref.xp2         pfet_01v8_lvt       17    4
    ref.xcc         nfet_01v8           10    10
    ref.xinvp       pfet_01v8           0.84  0.5
    ref.xinvn       nfet_01v8           0.42  0.5
    ref.xsp1        pfet_01v8           0.42  20
    ref.xsp2        pfet_01v8           0.42  20
    ref.xsn         nfet_01v8           2     4
    ref.xcs         cap_mim_m3_1        5     5
    ref.xokp        pfet_01v8           0.84  0.5
    ref.xokn        nfet_01v8           0.42  0.5
    ref.xsbp1       pfet_01v8           0.84  0.5
    ref.xsbp2       pfet_01v8           0.84  0.5
    ref.xsbn1       nfet_01v8           0.42  0.5
    ref.xsbn2       nfet_01v8           0.42  0.5
    ref.xstp        pfet_01v8           0.84  0.5
    ref.xstn        nfet_01v8           0.42  0.5
    ref.xkick       pfet_01v8           0.42  1
    ref.xcasc       nfet_01v8           0.42  1
    ref.xkickp      nfet_01v8           0.42  4
    ref.xclp1       pfet_01v8           0.42  0.5
    ref.xclp2       pfet_01v8           0.42  0.5
    ref.xclp3       pfet_01v8           0.42  0.5
    ref.xcln1       nfet_01v8           2     0.5
    ref.xcln2       nfet_01v8           0.42  0.5
}

# block ports to core nets
set blocks {
    xdet1   det     {VDD VDD VSS VSS en en vin c1 idet idet1 trip trip1}
    xdet2   det     {VDD VDD VSS VSS en en vin c2 idet idet2 trip trip2}
    xdummy1 dummy   {VSS VSS}
    xdummy2 dummy   {VSS VSS}
    xsw     switch  {VDD VDD VSS VSS ichg ichg c1 c1 c2 c2 chg1_b chg1_b chg2_b chg2_b dis1 dis1 dis2 dis2}
    xlatch  latch   {VDD VDD VSS VSS en en trip1 trip1 trip2 trip2 osc osc chg1_b chg1_b chg2_b chg2_b
                     dis1 dis1 dis2 dis2}
    xref    ref     {VDD VDD VSS VSS en en vbp vbp vbc vbc vn vn ref_ok ref_ok}
}

# transistors: drain, gate, source
set transistors {
    det     xn5     idet    vin     VSS
    det     xpu     idet    en      VDD
    det     xpi     trip    idet    VDD
    det     xni     trip    idet    VSS
    dummy   xn5     VSS     VSS     VSS
    switch  xps1    c1      chg1_b  ichg
    switch  xps2    c2      chg2_b  ichg
    switch  xnd1    c1      dis1    VSS
    switch  xnd2    c2      dis2    VSS
    latch   xpe     en_b    en      VDD
    latch   xne     en_b    en      VSS
    latch   xpr1    r1      trip2   VDD
    latch   xpr2    rn      en_b    r1
    latch   xnr1    rn      trip2   VSS
    latch   xnr2    rn      en_b    VSS
    latch   xpq1    q1      trip2   VDD
    latch   xpq2    q2      en_b    q1
    latch   xpq3    q       qb      q2
    latch   xnq1    q       trip2   VSS
    latch   xnq2    q       en_b    VSS
    latch   xnq3    q       qb      VSS
    latch   xpb1    b1      trip1   VDD
    latch   xpb2    b1      rn      VDD
    latch   xpb3    qb      q       b1
    latch   xnb1    qb      trip1   b2
    latch   xnb2    b2      rn      VSS
    latch   xnb3    qb      q       VSS
    latch   xpd1    d1      q       VDD
    latch   xnd1    d1      q       VSS
    latch   xpd2    q1d     d1      VDD
    latch   xnd2    q1d     d1      VSS
    latch   xpd3    d2      q1d     VDD
    latch   xnd3    d2      q1d     VSS
    latch   xpd4    q2d     d2      VDD
    latch   xnd4    q2d     d2      VSS
    latch   xpd5    d3      q2d     VDD
    latch   xnd5    d3      q2d     VSS
    latch   xpd6    q3d     d3      VDD
    latch   xnd6    q3d     d3      VSS
    latch   xpf1    f1      q       VDD
    latch   xpf2    dis2    q3d     f1
    latch   xnf1    dis2    q       VSS
    latch   xnf2    dis2    q3d     VSS
    latch   xpg1    g1      q       VDD
    latch   xpg2    g1      q3d     VDD
    latch   xpg3    dis1_b  en_b    g1
    latch   xng1    dis1_b  q       g2
    latch   xng2    g2      q3d     VSS
    latch   xng3    dis1_b  en_b    VSS
    latch   xph1    dis1    dis1_b  VDD
    latch   xnh1    dis1    dis1_b  VSS
    latch   xpk1    chg2_b  q1d     VDD
    latch   xpk2    chg2_b  q2d     VDD
    latch   xnk1    chg2_b  q1d     k1
    latch   xnk2    k1      q2d     VSS
    latch   xpm1    m1      q1d     VDD
    latch   xpm2    chg1n   q2d     m1
    latch   xnm1    chg1n   q1d     VSS
    latch   xnm2    chg1n   q2d     VSS
    latch   xpm3    chg1_b  chg1n   VDD
    latch   xnm3    chg1_b  chg1n   VSS
    latch   xpo1    o1      q       VDD
    latch   xno1    o1      q       VSS
    latch   xpo2    osc     o1      VDD
    latch   xno2    osc     o1      VSS
    ref     xn1     gate2   vn      VSS
    ref     xn2     vbp     gate2   vn
    ref     xp1c    vbp     vbc     p1mid
    ref     xp1     p1mid   vbp     VDD
    ref     xp2     gate2   vbp     VDD
    ref     xcc     VSS     gate2   VSS
    ref     xinvp   en_b    en      VDD
    ref     xinvn   en_b    en      VSS
    ref     xsp1    spmid   vn      VDD
    ref     xsp2    sense   vn      spmid
    ref     xsn     sense   vn      VSS
    ref     xokp    ref_ok  sense   VDD
    ref     xokn    ref_ok  sense   VSS
    ref     xsbp1   start_b sense   VDD
    ref     xsbp2   start_b en      VDD
    ref     xsbn1   start_b sense   sbmid
    ref     xsbn2   sbmid   en      VSS
    ref     xstp    start   start_b VDD
    ref     xstn    start   start_b VSS
    ref     xkick   gate2   start_b VDD
    ref     xcasc   vbc     start   VSS
    ref     xkickp  vbp     start   VSS
    ref     xclp1   vbp     en      VDD
    ref     xclp2   p1mid   en      VDD
    ref     xclp3   vbc     en      VDD
    ref     xcln1   gate2   en_b    VSS
    ref     xcln2   vn      en_b    VSS
}

# capacitors in the rows: top plate, bottom plate
set capacitors {
    ref     xcs     sense   VDD
}

# rows from the capacitor array up
# a number in a row is a gap in um
set rows {
    n {32 xsw.xnd1 xdet1.xni xdummy1.xn5 xdet1.xn5 xref.xn1 xdet2.xn5 xdummy2.xn5 xdet2.xni xsw.xnd2}
    p {31 xsw.xps1 xdet1.xpu xdet1.xpi 24 xdet2.xpi xdet2.xpu xsw.xps2}
    n {xlatch.xne xlatch.xnr1 xlatch.xnr2 xlatch.xnq1 xlatch.xnq2 xlatch.xnq3 xlatch.xnb1 xlatch.xnb2
       xlatch.xnb3 xlatch.xnd1 xlatch.xnd2 xlatch.xnd3 xlatch.xnd4 xlatch.xnd5 xlatch.xnd6 xlatch.xnf1
       xlatch.xnf2 xlatch.xng1 xlatch.xng2 xlatch.xng3 xlatch.xnh1 xlatch.xnk1 xlatch.xnk2 xlatch.xnm1
       xlatch.xnm2 xlatch.xnm3 xlatch.xno1 xlatch.xno2}
    p {xlatch.xpe xlatch.xpr1 xlatch.xpr2 xlatch.xpq1 xlatch.xpq2 xlatch.xpq3 xlatch.xpb1 xlatch.xpb2
       xlatch.xpb3 xlatch.xpd1 xlatch.xpd2 xlatch.xpd3 xlatch.xpd4 xlatch.xpd5 xlatch.xpd6 xlatch.xpf1
       xlatch.xpf2 xlatch.xpg1 xlatch.xpg2 xlatch.xpg3 xlatch.xph1 xlatch.xpk1 xlatch.xpk2 xlatch.xpm1
       xlatch.xpm2 xlatch.xpm3 xlatch.xpo1 xlatch.xpo2}
    n {xref.xinvn xref.xcln1 xref.xcln2 xref.xsn xref.xokn xref.xsbn1 xref.xsbn2 xref.xstn xref.xcasc
       xref.xkickp xref.xn2 xref.xcc}
    p {xref.xinvp xref.xclp1 xref.xclp2 xref.xclp3 xref.xokp xref.xsbp1 xref.xsbp2 xref.xstp xref.xkick
       xref.xsp1 xref.xsp2 xref.xcs}
    p {xref.xp2 xref.xp1 xref.xp1c}
}

# devices drawn as equal parallel fingers
set fingers {xref.xp1 4 xref.xp1c 4}

# gates up, so that detector inputs and switch outputs lie between the first two rows
set gates_up {xdet1.xni xdet2.xni xsw.xps1 xsw.xps2 xdet1.xpu xdet2.xpu}

# matched row mirrored about n1, each drain toward its own detector
set drain_left {xdet1.xn5}

set ports {VDD VSS en vbp vbc vn ichg idet1 idet2 osc ref_ok}

# reference resistor, trim ladder and switches, sized by their netlist
set file [open cells/kadro_res.spice]
foreach line [split [read $file] \n] {
    if {[regexp {^xrf\S* .* w=(\S+) l=(\S+)} $line -> w l]} {
        lappend fixed_sizes [list $w $l]
    } elseif {[regexp {^xru(\d+)_\S* .* w=(\S+) l=(\S+)} $line -> bit w l]} {
        lappend unit_sizes [list $w $l]
        incr section_units($bit)
    } elseif {[regexp {^xsw\d+ .* w=(\S+) l=(\S+)} $line -> w l]} {
        lappend switch_sizes [list $w $l]
    }
}
close $file
foreach kind {fixed unit switch} {
    set found [lsort -unique [set ${kind}_sizes]]
    if {[llength $found] != 1} {
        error "kadro_res: $kind devices of more than one size: $found"
    }
    set ${kind}_size [lindex $found 0]
}
set fixed_segments [llength $fixed_sizes]
set bits [array size section_units]
for {set bit 0} {$bit < $bits} {incr bit} {
    if {$section_units($bit) != 1 << $bit} {
        error "kadro_res: bit $bit has $section_units($bit) units"
    }
    lappend ports trim$bit
}

# drawing rules in um
set ring_gap 0.3
set row_margin 0.6
set pitch 0.6
set track_width 0.4
set stub_width 0.26
set spine_width 0.4
set spine_pitch 0.8

proc on_grid {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc um {v} {
    return [format %.3fum [on_grid $v]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# snapped at the corner: a centre off the grid rounds both edges inwards, and magic writes no cut for a via
# left under its size
proc square {layer x y size} {
    set x0 [on_grid [expr {$x - $size / 2.0}]]
    set y0 [on_grid [expr {$y - $size / 2.0}]]
    rect $layer $x0 $y0 [expr {$x0 + $size}] [expr {$y0 + $size}]
}

proc size_of {key} {
    global size
    return $size($key)
}

proc resistor_model {w} {
    return res_high_po_[string map {. p} [format %.2f $w]]
}

# each size is generated once and placed by its origin
proc device_cell {model w l args} {
    global device_cells
    set key [list $model $w $l {*}$args]
    if {![info exists device_cells($key)]} {
        box values 0 0 0 0
        set name generated[array size device_cells]
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l {*}$args
        set device_cells($key) [instance list celldef $name]
        select cell $name
        delete
    }
    return $device_cells($key)
}

proc place {name cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0
    identify $name
}

load kadro_core
drc off

# netlist
foreach {key model w l} $sizes {
    set size($key) [list $model $w $l]
}

foreach {instance block map} $blocks {
    set port_map($instance) $map
    lappend instances($block) $instance
}

proc core_nets {instance args} {
    global port_map
    set nets {}
    foreach local $args {
        if {[dict exists $port_map($instance) $local]} {
            lappend nets [dict get $port_map($instance) $local]
        } else {
            lappend nets $instance.$local
        }
    }
    return $nets
}

foreach {block device drain gate source} $transistors {
    foreach instance $instances($block) {
        set connection($instance.$device) [list $block.$device {*}[core_nets $instance $drain $gate $source]]
    }
}

foreach {block device top bottom} $capacitors {
    foreach instance $instances($block) {
        set plates($instance.$device) [list $block.$device {*}[core_nets $instance $top $bottom]]
    }
}

# fingers, each at its share of the width
foreach {name count} $fingers {
    set key [lindex $connection($name) 0]
    lassign [size_of $key] model w l
    set size($key) [list $model [expr {$w / $count}] $l]
    for {set k 1} {$k <= $count} {incr k} {
        set connection(${name}_$k) $connection($name)
        lappend finger_names($name) ${name}_$k
    }
}

# capacitor array, abba over baab
# magic counts metal4 over the capm plate, and metal3 beside it, as wiring to the bottom plate, which the
# capm plate shields in silicon. a full top contact adds 52 fF a unit, so each unit has a narrow strip on
# the side away from its bottom-plate contact, and the columns stand apart.
set cap_pitch_x 27.56
set cap_pitch_y 25.2
set cap_order {{c1 c2 c2 c1} {c2 c1 c1 c2}}
set cap_side {{east east west west} {east west east west}}
set cap_cell [device_cell {*}[size_of cap.unit] ccov +2]

# offsets in the generated unit
set cap_half_x 13.03
set cap_half_y 12.3
set strip(west) {-12.635 -12.15}
set strip(east) {12.15 12.635}
set strip_top 11.9

for {set i 0} {$i < 2} {incr i} {
    set cap_y($i) [expr {$cap_half_y + $i * $cap_pitch_y}]
    for {set j 0} {$j < 4} {incr j} {
        set cap_x($j) [expr {$cap_half_x + $j * $cap_pitch_x}]
        set side [lindex $cap_side $i $j]
        place xcap_$i$j $cap_cell $cap_x($j) $cap_y($i) [expr {$side eq "west" ? 0 : "h"}]
        lassign $strip($side) left right
        set strip_left($i,$j) [expr {$cap_x($j) + $left}]
        set strip_right($i,$j) [expr {$cap_x($j) + $right}]
    }
}
set cap_right [expr {$cap_x(3) + $cap_half_x}]
set cap_top [expr {$cap_y(1) + $cap_half_y}]
rect metal3 0 [expr {$cap_y(0) + $cap_half_y - 0.1}] $cap_right [expr {$cap_y(1) - $cap_half_y + 0.1}]

# top plates: upper row up on metal4, lower row on metal5 across it
# metal4 only abuts a strip, since magic splits a capm contact painted over. the metal5 straps keep 2 um
# from the strips they pass, which they would otherwise couple to the other plate.
set bus_y(c1) [expr {$cap_top + 2.3}]
set bus_y(c2) [expr {$bus_y(c1) + 3.5}]
set bus_left(c1) [expr {$strip_right(1,0) + 0.4}]
set bus_right(c1) [expr {$strip_left(1,3) - 0.4}]
set bus_left(c2) [expr {$strip_left(1,0) - 0.3}]
set bus_right(c2) [expr {$strip_right(1,3) + 0.3}]
foreach net {c1 c2} {
    rect metal4 $bus_left($net) [expr {$bus_y($net) - 0.8}] $bus_right($net) [expr {$bus_y($net) + 0.8}]
}
for {set j 0} {$j < 4} {incr j} {
    set net [lindex $cap_order 1 $j]
    rect metal4 $strip_left(1,$j) [expr {$cap_y(1) + $strip_top}] $strip_right(1,$j) [expr {$bus_y($net) + 0.8}]

    set net [lindex $cap_order 0 $j]
    if {[lindex $cap_side 0 $j] eq "west"} {
        set left [expr {$strip_right(0,$j) + 2}]
    } else {
        set left [expr {$strip_left(0,$j) - 3.6}]
    }
    set x [expr {$left + 0.8}]
    set y [expr {$cap_y(0) + $strip_top - 0.8}]
    set land [expr {min(max($x, $bus_left($net) + 0.8), $bus_right($net) - 0.8)}]
    rect metal4 $left [expr {$y - 0.8}] [expr {$left + 1.6}] [expr {$y + 0.8}]
    rect metal4 [expr {min($left, $strip_right(0,$j))}] [expr {$y - 0.3}] \
        [expr {max($left + 1.6, $strip_left(0,$j))}] [expr {$y + 0.3}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.9}] [expr {$x + 0.8}] [expr {$bus_y($net) + 0.9}]
    rect metal5 [expr {min($x, $land) - 0.9}] [expr {$bus_y($net) - 0.9}] [expr {max($x, $land) + 0.9}] \
        [expr {$bus_y($net) + 0.9}]
    square via4 $x $y 1.18
    square via4 $land $bus_y($net) 1.18
}

# transistor rows
# channel 2r runs under row r and 2r+1 over it. a device takes its gate to one and its source, drain and
# ring tie to the other.
set row_index 0
set widest 0
set spine_blocks {}
foreach {kind items} $rows {
    set names {}
    foreach item $items {
        if {[info exists finger_names($item)]} {
            lappend names {*}$finger_names($item)
        } else {
            lappend names $item
        }
    }
    set below [expr {2 * $row_index}]
    set above [expr {$below + 1}]
    set x 0
    set tallest 0
    foreach name $names {
        if {[string is double $name]} {
            set x [expr {$x + $name}]
            continue
        }

        # capacitor, both plates up on metal3 and the spines kept off it
        # the top plate's via3 stands 1.7 um over the plate, since other metal3 keeps 1.2 um from a bottom
        # plate in klayout and 1.34 um from capm in magic.
        if {[info exists plates($name)]} {
            lassign $plates($name) key top bottom
            lassign [size_of $key] model w l
            set half_width [expr {$w / 2.0 + 0.93}]
            set x [on_grid [expr {$x + $half_width}]]
            set top_x [expr {$x - $w / 2.0 - 0.37}]
            lappend pins($above) [list $top $top_x [expr {$l / 2.0 + 1.7}] metal3]
            lappend pins($above) [list $bottom [expr {$x + $w / 2.0 + 0.67}] [expr {$l / 2.0}] metal3]
            lappend row_devices($row_index) [list $name [device_cell $model $w $l ccov +2] $x 0]
            lappend top_links [list $row_index $top_x [expr {$l / 2.0 - 0.2}]]
            lappend spine_blocks [list [expr {$x - $half_width}] [expr {$x + $half_width}] $below $above]
            set x [expr {$x + $half_width + $ring_gap}]
            set tallest [expr {max($tallest, $l / 2.0 + 0.2)}]
            continue
        }

        lassign $connection($name) key drain gate source
        lassign [size_of $key] model w l
        set half_width [expr {$l / 2.0 + 0.8}]
        if {$kind eq "n"} {
            set half_height [expr {$w / 2.0 + 0.715}]
            set diff_top [expr {$w / 2.0 + 0.155}]
            set gate_y [expr {-$w / 2.0 - 0.12}]
            set tie VSS
        } else {
            set half_height [expr {$w / 2.0 + 0.92}]
            set diff_top [expr {$w / 2.0 + 0.18}]
            set gate_y [expr {-$w / 2.0 - 0.14}]
            set tie VDD
        }
        set x [expr {$x + $half_width}]
        set sd_x [expr {$l / 2.0 + 0.145}]
        if {$name in $drain_left} {
            lassign [list $drain $source] source drain
        }
        set gate_channel $below
        set diff_channel $above
        set flip 1
        if {$name in $gates_up} {
            lassign [list $below $above] diff_channel gate_channel
            set flip -1
        }
        lappend pins($gate_channel) [list $gate $x [expr {$flip * ($gate_y + 0.1)}]]
        lappend pins($diff_channel) [list $source [expr {$x - $sd_x}] [expr {$flip * ($diff_top - 0.2)}]]
        lappend pins($diff_channel) [list $drain [expr {$x + $sd_x}] [expr {$flip * ($diff_top - 0.2)}]]
        lappend pins($diff_channel) [list $tie [expr {$x - $half_width + 0.085}] [expr {$flip * -0.1}]]
        set cell [device_cell $model $w $l nf 1 topc 0 viagl 1]
        lappend row_devices($row_index) [list $name $cell $x [expr {$flip > 0 ? 0 : "v"}]]
        set x [expr {$x + $half_width + $ring_gap}]
        set tallest [expr {max($tallest, $half_height)}]
    }
    set row_half($row_index) $tallest
    set widest [expr {max($widest, $x)}]
    incr row_index
}
set row_count $row_index

# fixed resistor, its segments in one ring between two dummies
# both ends come down to channel 0, vn from the last segment and the ladder's top from the first
lassign $fixed_size w l
set segment_count [expr {$fixed_segments + 2}]
set resistor [device_cell [resistor_model $w] $w $l nx $segment_count]
set segment_pitch [expr {$w + 0.48}]
set head_in [expr {$l / 2.0 - 0.055}]
set head_out [expr {$l / 2.0 + 2.05}]
set resistor_half_x [expr {($segment_count - 1) / 2.0 * $segment_pitch + $w / 2.0 + 0.65}]
set resistor_half_y [expr {$l / 2.0 + 2.73}]
set resistor_x [expr {$widest + 2 + $resistor_half_x}]
set resistor_dy [expr {$resistor_half_y - $row_half(0) - $row_margin}]

proc segment_x {k} {
    global resistor_x segment_pitch segment_count
    return [expr {$resistor_x + ($k - ($segment_count - 1) / 2.0) * $segment_pitch}]
}

lappend pins(0) [list vn [segment_x $fixed_segments] [expr {$resistor_dy - $head_out + 0.1}]]
lappend pins(0) [list VSS [segment_x 0] [expr {$resistor_dy - $head_out + 0.1}]]

# trim ladder: rows of equal units in one ring, with a dummy row and column on every side
# the series path runs left to right in even rows and back in odd ones. each row holds an even number of
# units, so it enters and leaves at its bottom heads, and a metal2 link over the dummy column joins rows.
set ladder_columns 32
lassign $unit_size unit_w unit_l
set units [expr {(1 << $bits) - 1}]
set ladder_rows [expr {($units + $ladder_columns - 1) / $ladder_columns}]
set array_columns [expr {$ladder_columns + 2}]
set array_rows [expr {$ladder_rows + 2}]
set ladder_cell [device_cell [resistor_model $unit_w] $unit_w $unit_l nx $array_columns m $array_rows]
set unit_pitch_x [expr {$unit_w + 0.48}]
set unit_pitch_y [expr {$unit_l + 4.68}]
set unit_head_in [expr {$unit_l / 2.0 - 0.055}]
set unit_head_out [expr {$unit_l / 2.0 + 2.05}]
set unit_head_y [expr {($unit_head_in + $unit_head_out) / 2.0}]
set unit_head_half [expr {$unit_w / 2.0 - 0.05}]
set ladder_half_x [expr {($array_columns - 1) / 2.0 * $unit_pitch_x + $unit_w / 2.0 + 0.775}]
set ladder_half_y [expr {($array_rows - 1) / 2.0 * $unit_pitch_y + $unit_l / 2.0 + 2.855}]

set path {}
for {set r 0} {$r < $ladder_rows} {incr r} {
    for {set k 0} {$k < $ladder_columns && [llength $path] < $units} {incr k} {
        lappend path [list [expr {$r % 2 ? $ladder_columns - $k : $k + 1}] [expr {$ladder_rows - $r}]]
    }
}

proc exit_side {n} {
    global ladder_columns
    return [expr {$n % $ladder_columns % 2 ? "bottom" : "top"}]
}

# section boundaries: s8 enters the first unit, s1 to s7 lie between units, VSS leaves the last
for {set bit 1} {$bit <= $bits} {incr bit} {
    set n [expr {(1 << $bits) - (1 << $bit)}]
    if {$n == 0} {
        set tap(s$bit) start
    } elseif {$n % $ladder_columns == 0} {
        set tap(s$bit) [expr {($n / $ladder_columns) % 2 ? "right" : "left"}]
    } elseif {[lindex $path $n 1] == 1 && [exit_side [expr {$n - 1}]] eq "bottom"} {
        set tap(s$bit) bottom
    } else {
        error "kadro_res: s$bit lies inside the ladder at unit $n"
    }
    set tap_node(s$bit) $n
}

# lines on metal3 down the ladder's left side to the switches, beside the capacitor array
set left_nets [list VSS s$bits]
for {set bit [expr {$bits - 1}]} {$bit > 0} {incr bit -1} {
    if {$tap(s$bit) eq "left"} {
        lappend left_nets s$bit
    }
}
set index 0
foreach net $left_nets {
    set line_x($net) [on_grid [expr {$cap_right + 1.8 + $index * $spine_pitch}]]
    incr index
}
set ladder_left [expr {max($line_x(VSS) + 1, $line_x([lindex $left_nets end]) - 1.4)}]
set ladder_x [on_grid [expr {$ladder_left + $ladder_half_x}]]

proc unit_x {column} {
    global ladder_x array_columns unit_pitch_x
    return [expr {$ladder_x + ($column - ($array_columns - 1) / 2.0) * $unit_pitch_x}]
}

# spines across channels
# the capacitor buses count as channel -1
set spine_left 1
set spine_right [expr {$resistor_x - $resistor_half_x - 1.5}]
foreach channel [array names pins] {
    foreach pin $pins($channel) {
        set net [lindex $pin 0]
        dict set net_channels $net $channel 1
        lappend net_x($net) [lindex $pin 1]
    }
}
foreach net {c1 c2 VSS} {
    dict set net_channels $net -1 1
}
set spines {}
foreach net [dict keys $net_channels] {
    set channels [lsort -integer [dict keys [dict get $net_channels $net]]]
    if {[llength $channels] < 2} {
        continue
    }
    set low [lindex $channels 0]
    set high [lindex $channels end]
    set xs [lsort -real $net_x($net)]
    set goal [lindex $xs [expr {[llength $xs] / 2}]]
    set left $spine_left
    set right $spine_right
    if {$net in {c1 c2}} {
        set left [expr {$bus_left($net) + 0.5}]
        set right [expr {$bus_right($net) - 0.5}]
    }
    set goal [expr {min(max($goal, $left), $right)}]
    for {set step 0} {1} {incr step} {
        set x [expr {$goal + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * $spine_pitch}]
        if {$x < $left || $x > $right} {
            continue
        }
        set free 1
        foreach other $spines {
            lassign $other other_net other_x other_low other_high
            if {abs($other_x - $x) < $spine_pitch - 0.001 && $other_low <= $high && $low <= $other_high} {
                set free 0
                break
            }
        }
        set clearance [expr {$spine_width / 2 + 1.4}]
        foreach block $spine_blocks {
            lassign $block x0 x1 block_low block_high
            if {$x > $x0 - $clearance && $x < $x1 + $clearance && $block_low <= $high && $low <= $block_high} {
                set free 0
            }
        }
        if {$free} {
            break
        }
    }
    set spine_x($net) [on_grid $x]
    set spine_high($net) $high
    lappend spines [list $net $spine_x($net) $low $high]
}

# the ladder's top and VSS leave channel 0 on metal3 lines at the ladder
lappend pins(0) [list s$bits [segment_x 1] [expr {$resistor_dy - $head_out + 0.1}]]
foreach net [list VSS s$bits] {
    lappend pins(0) [list $net $line_x($net) [expr {-$row_half(0) - $row_margin}] metal3]
}

# tracks, packed from the row outwards
for {set channel 0} {$channel < 2 * $row_count} {incr channel} {
    set spans {}
    if {![info exists pins($channel)]} {
        set pins($channel) {}
    }
    foreach pin $pins($channel) {
        lassign $pin net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set order {}
    dict for {net span} $spans {
        lassign $span low high
        if {[info exists spine_x($net)]} {
            set low [expr {min($low, $spine_x($net))}]
            set high [expr {max($high, $spine_x($net))}]
        }
        lappend order [list $net [expr {$low - 0.3}] [expr {$high + 0.3}]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $order] {
        lassign $span net low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.5 > $low} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        set track_of($channel,$net) $track
        set track_span($channel,$net) [list $low $high]
    }
    set track_count($channel) [llength $ends]
}

# heights
set y [expr {$bus_y(c2) + 2}]
for {set r 0} {$r < $row_count} {incr r} {
    set channel [expr {2 * $r}]
    set channel_base($channel) $y
    set y [expr {$y + $track_count($channel) * $pitch + 0.2 + $row_margin}]
    set row_y($r) [on_grid [expr {$y + $row_half($r)}]]
    set y [expr {$row_y($r) + $row_half($r) + $row_margin}]
    incr channel
    set channel_base($channel) $y
    set y [expr {$y + $track_count($channel) * $pitch + 0.2}]
}

proc track_y {channel net} {
    global channel_base track_of track_count pitch
    set track $track_of($channel,$net)
    if {$channel % 2 == 0} {
        set track [expr {$track_count($channel) - 1 - $track}]
    }
    return [expr {$channel_base($channel) + 0.3 + $track * $pitch}]
}

# devices
for {set r 0} {$r < $row_count} {incr r} {
    foreach device $row_devices($r) {
        lassign $device name cell x orient
        place [string map {. _} $name] $cell $x $row_y($r) $orient
    }
}

# top plates up from their contact strips to the via3 under the stub
foreach link $top_links {
    lassign $link r x strip_top
    set y [expr {$row_y($r) + $strip_top}]
    rect metal4 [expr {$x - 0.165}] $y [expr {$x + 0.165}] [expr {$y + 2.1}]
    square metal4 $x [expr {$y + 1.9}] 0.4
    square via3 $x [expr {$y + 1.9}] 0.32
}

# stubs on metal1 with via1 at the track, or from a capacitor on metal3 with via2
for {set channel 0} {$channel < 2 * $row_count} {incr channel} {
    set r [expr {$channel / 2}]
    foreach pin $pins($channel) {
        lassign $pin net x dy layer
        set y_pin [expr {$row_y($r) + $dy}]
        set y_track [track_y $channel $net]
        if {$layer eq "metal3"} {
            set half [expr {$spine_width / 2.0}]
            set pin_end $half
            set track_end $half
            set via via2
            set via_size 0.28
        } else {
            set half [expr {$stub_width / 2.0}]
            set pin_end 0
            set track_end 0.16
            set layer metal1
            set via via1
            set via_size 0.26
        }
        if {$y_track > $y_pin} {
            rect $layer [expr {$x - $half}] [expr {$y_pin - $pin_end}] [expr {$x + $half}] [expr {$y_track + $track_end}]
        } else {
            rect $layer [expr {$x - $half}] [expr {$y_track - $track_end}] [expr {$x + $half}] [expr {$y_pin + $pin_end}]
        }
        square $via $x $y_track $via_size
    }
}

# tracks on metal2
foreach key [array names track_span] {
    lassign [split $key ,] channel net
    lassign $track_span($key) low high
    set y_track [track_y $channel $net]
    rect metal2 $low [expr {$y_track - $track_width / 2}] $high [expr {$y_track + $track_width / 2}]
}

# spines on metal3, via2 at each track, via3 at the capacitor buses
foreach spine $spines {
    lassign $spine net x low high
    set ys {}
    for {set channel [expr {max($low, 0)}]} {$channel <= $high} {incr channel} {
        if {[info exists track_of($channel,$net)]} {
            set y_track [track_y $channel $net]
            lappend ys $y_track
            square via2 $x $y_track 0.28
        }
    }
    if {$low < 0} {
        if {$net eq "VSS"} {
            lappend ys [expr {$cap_top - 0.1}]
        } else {
            lappend ys $bus_y($net)
            square via3 $x $bus_y($net) 0.32
        }
    }
    set ys [lsort -real $ys]
    set half [expr {$spine_width / 2}]
    rect metal3 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + $half}] [expr {[lindex $ys end] + 0.3}]
}

# fixed resistor
set resistor_y [on_grid [expr {$row_y(0) + $resistor_dy}]]
place xres_fixed $resistor $resistor_x $resistor_y

proc head {k side} {
    global resistor_y head_in head_out
    if {$side eq "top"} {
        return [list [segment_x $k] [expr {$resistor_y + $head_in}] [expr {$resistor_y + $head_out}]]
    }
    return [list [segment_x $k] [expr {$resistor_y - $head_out}] [expr {$resistor_y - $head_in}]]
}

proc jumper {k side} {
    lassign [head $k $side] x0 low high
    set x1 [segment_x [expr {$k + 1}]]
    if {$side eq "top"} {
        rect metal1 [expr {$x0 - 0.13}] [expr {$high - 0.5}] [expr {$x1 + 0.13}] $high
    } else {
        rect metal1 [expr {$x0 - 0.13}] $low [expr {$x1 + 0.13}] [expr {$low + 0.5}]
    }
}

# heads widened to the via width, since a 5 nm step fails metal1 spacing
for {set k 0} {$k < $segment_count} {incr k} {
    foreach side {top bottom} {
        lassign [head $k $side] x low high
        rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    }
}

# serpentine from vn at the last segment to s8 at the first
if {$fixed_segments % 2} {
    error "kadro_res: an odd number of fixed segments leaves s$bits at the top"
}
for {set k 1} {$k < $fixed_segments} {incr k} {
    jumper $k [expr {($k % 2) ? "top" : "bottom"}]
}

# dummies tied over metal2
set last_segment [expr {$segment_count - 1}]
foreach k [list 0 $last_segment] {
    lassign [head $k bottom] x low high
    square via1 $x [expr {$low + 0.3}] 0.26
    lassign [head $k top] x low high
    square via1 $x [expr {$high - 0.3}] 0.26
    rect metal2 [expr {$x - 0.2}] [expr {$resistor_y - $head_out}] [expr {$x + 0.2}] [expr {$resistor_y + $head_out}]
}
rect metal2 [segment_x 0] [expr {$resistor_y + $head_out - 0.5}] [segment_x $last_segment] [expr {$resistor_y + $head_out}]

# ladder column from the bottom edge: switches, their channel, the ladder
set switch_finger 5
lassign $switch_size switch_w switch_l
set switch_fingers [expr {round($switch_w / $switch_finger)}]
set switch_cell [device_cell nfet_01v8 $switch_finger $switch_l nf $switch_fingers viagl 1]
set strip_pitch [expr {$switch_l + 0.33}]
set strip_reach [expr {$switch_fingers / 2.0 * $strip_pitch}]
set switch_half_x [expr {$strip_reach + 0.78}]
set switch_half_y [expr {$switch_finger / 2.0 + 0.995}]
set switch_y [on_grid [expr {0.6 + $switch_half_y}]]
set bar_offset 1.6

set channel_nets [list VSS]
for {set bit 1} {$bit <= $bits} {incr bit} {
    lappend channel_nets s$bit
}
set y [on_grid [expr {$switch_y + $switch_half_y + 0.8}]]
foreach net $channel_nets {
    set ladder_track($net) $y
    set y [expr {$y + $pitch}]
}
set ladder_y [on_grid [expr {$y + 0.4 + $ladder_half_y}]]
place xres_ladder $ladder_cell $ladder_x $ladder_y

proc unit_y {row} {
    global ladder_y array_rows unit_pitch_y
    return [expr {$ladder_y + ($row - ($array_rows - 1) / 2.0) * $unit_pitch_y}]
}

proc head_y {row} {
    global unit_head_y
    return [on_grid [expr {[unit_y $row] - $unit_head_y}]]
}

proc ladder_jumper {from to row side} {
    global unit_head_half unit_head_out
    set x0 [expr {min([unit_x $from], [unit_x $to]) - $unit_head_half}]
    set x1 [expr {max([unit_x $from], [unit_x $to]) + $unit_head_half}]
    set y [unit_y $row]
    if {$side eq "top"} {
        rect metal1 $x0 [expr {$y + $unit_head_out - 0.5}] $x1 [expr {$y + $unit_head_out}]
    } else {
        rect metal1 $x0 [expr {$y - $unit_head_out}] $x1 [expr {$y - $unit_head_out + 0.5}]
    }
}

proc wire {layer x0 y0 x1 y1} {
    global track_width
    set half [expr {$track_width / 2}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# series jumpers within each row
for {set n 1} {$n < $units} {incr n} {
    lassign [lindex $path [expr {$n - 1}]] from row
    lassign [lindex $path $n] to next_row
    if {$row == $next_row} {
        ladder_jumper $from $to $row [exit_side [expr {$n - 1}]]
    }
}

# row links over the dummy columns
for {set n $ladder_columns} {$n < $units} {incr n $ladder_columns} {
    lassign [lindex $path [expr {$n - 1}]] column row
    set dummy [expr {$column == 1 ? 0 : $array_columns - 1}]
    set link_x($n) [unit_x $dummy]
    set link_high($n) [head_y $row]
    set link_low($n) [head_y [expr {$row - 1}]]
    foreach y [list $link_high($n) $link_low($n)] {
        square via1 [unit_x $column] $y 0.26
        wire metal2 [unit_x $column] $y $link_x($n) $y
    }
    wire metal2 $link_x($n) $link_low($n) $link_x($n) $link_high($n)
}

# dummies tied on metal1 along both outer columns and both outer rows
set frame_left [expr {[unit_x 0] - $unit_head_half}]
set frame_right [expr {[unit_x [expr {$array_columns - 1}]] + $unit_head_half}]
foreach column [list 0 [expr {$array_columns - 1}]] {
    set x [unit_x $column]
    rect metal1 [expr {$x - $unit_head_half}] [expr {[unit_y 0] - $unit_head_out}] \
        [expr {$x + $unit_head_half}] [expr {[unit_y [expr {$array_rows - 1}]] + $unit_head_out}]
}
foreach row [list 0 [expr {$array_rows - 1}]] {
    set y [unit_y $row]
    rect metal1 $frame_left [expr {$y + $unit_head_in}] $frame_right [expr {$y + $unit_head_out}]
    rect metal1 $frame_left [expr {$y - $unit_head_out}] $frame_right [expr {$y - $unit_head_in}]
}

# far end and spare slots of the last row tied to the dummy column
lassign [lindex $path end] column row
set step [expr {($ladder_rows - 1) % 2 ? -1 : 1}]
ladder_jumper $column [expr {$column + $step}] $row [exit_side [expr {$units - 1}]]
for {set column [expr {$column + $step}]} {$column > 0 && $column < $array_columns - 1} {incr column $step} {
    foreach side {top bottom} {
        ladder_jumper $column [expr {$column + $step}] $row $side
    }
}

# taps down to the switch channel on metal3
foreach net [lsort [array names tap]] {
    set n $tap_node($net)
    switch $tap($net) {
        start {
            lassign [lindex $path 0] column row
            set y [head_y $row]
            square via1 [unit_x $column] $y 0.26
            wire metal2 $line_x($net) $y [unit_x $column] $y
            square via2 $line_x($net) $y 0.28
            lappend drops [list $net $line_x($net) $y]
        }
        left {
            wire metal2 $line_x($net) $link_high($n) $link_x($n) $link_high($n)
            square via2 $line_x($net) $link_high($n) 0.28
            lappend drops [list $net $line_x($net) $link_high($n)]
        }
        right {
            square via2 $link_x($n) $link_low($n) 0.28
            lappend drops [list $net $link_x($n) $link_low($n)]
        }
        bottom {
            lassign [lindex $path [expr {$n - 1}]] column row
            set x [expr {([unit_x $column] + [unit_x [lindex $path $n 0]]) / 2.0}]
            set y [expr {[unit_y $row] - $unit_head_out + 0.25}]
            square via1 $x $y 0.26
            wire metal2 $x $y $x [expr {$y - 1.1}]
            square via2 $x [expr {$y - 1.1}] 0.28
            lappend drops [list $net $x [expr {$y - 1.1}]]
        }
    }
}
set y [head_y 0]
square via1 [unit_x 0] $y 0.26
wire metal2 $line_x(VSS) $y [unit_x 0] $y
square via2 $line_x(VSS) $y 0.28
lappend drops [list VSS $line_x(VSS) [track_y 0 VSS]]

# switches, each ring tied to the channel's VSS and each gate down to its trim pin
# fingers alternate their gate contacts top and bottom at this length, so a metal1 loop round the right
# side joins them. the strips go up on metal2 bars, even strips above the centre and odd strips below.
set switch_pitch [expr {(2 * $ladder_half_x - 2 * $switch_half_x - 2) / ($bits - 1)}]
set gate_in [expr {$switch_finger / 2.0 + 0.16}]
set gate_out [expr {$gate_in + 0.23}]
set ring_x [expr {$strip_reach + 0.57}]
set strap_x [expr {$strip_reach + 0.28}]
set risers {}
for {set bit 0} {$bit < $bits} {incr bit} {
    set x [on_grid [expr {$ladder_left + 1 + $switch_half_x + $bit * $switch_pitch}]]
    set y $switch_y
    place xres_xsw$bit $switch_cell $x $y

    for {set k 0} {$k <= $switch_fingers} {incr k} {
        set strip_x [expr {$x + ($k - $switch_fingers / 2.0) * $strip_pitch}]
        set bar [expr {$y + ($k % 2 ? -$bar_offset : $bar_offset)}]
        rect metal1 [expr {$strip_x - 0.13}] [expr {$bar - 0.16}] [expr {$strip_x + 0.13}] [expr {$bar + 0.16}]
        square via1 $strip_x $bar 0.26
    }
    wire metal2 [expr {$x - $strip_reach}] [expr {$y + $bar_offset}] [expr {$x + $strip_reach}] [expr {$y + $bar_offset}]
    wire metal2 [expr {$x - $strip_reach + $strip_pitch}] [expr {$y - $bar_offset}] \
        [expr {$x + $strip_reach - $strip_pitch}] [expr {$y - $bar_offset}]

    set first_pad [expr {$x - ($switch_fingers - 1) / 2.0 * $strip_pitch - 0.145}]
    rect metal1 [expr {$first_pad + $strip_pitch}] [expr {$y + $gate_in}] [expr {$x + $strap_x + 0.23}] [expr {$y + $gate_out}]
    rect metal1 $first_pad [expr {$y - $gate_out}] [expr {$x + $strap_x + 0.23}] [expr {$y - $gate_in}]
    rect metal1 [expr {$x + $strap_x}] [expr {$y - $gate_out}] [expr {$x + $strap_x + 0.23}] [expr {$y + $gate_out}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - $gate_out - 0.03}] [expr {$x + 0.16}] [expr {$y - $gate_in}]
    set gate_via [expr {$y - ($gate_in + $gate_out + 0.03) / 2.0}]
    square via1 $x $gate_via 0.26
    wire metal2 $x 0.2 $x $gate_via
    set port_at(trim$bit) [list $x 0.15 metal2]

    set tie [expr {$x - $ring_x}]
    rect metal1 [expr {$tie - 0.13}] [expr {$y - 0.145}] [expr {$tie + 0.13}] [expr {$ladder_track(VSS) + 0.16}]
    square via1 $tie $ladder_track(VSS) 0.26
    lappend channel_x(VSS) $tie

    # risers between the bar's vias, clear of the taps coming down
    set top s[expr {$bit + 1}]
    set bottom [expr {$bit ? "s$bit" : "VSS"}]
    set taken {}
    foreach drop $drops {
        lappend taken [lindex $drop 1]
    }
    foreach {net bar_y first} [list $top [expr {$y + $bar_offset}] 1 $bottom [expr {$y - $bar_offset}] 2] {
        set chosen ""
        for {set k $first} {$k < $switch_fingers} {incr k 2} {
            set candidate [expr {$x + ($k - $switch_fingers / 2.0) * $strip_pitch}]
            set free 1
            foreach other $taken {
                if {abs($other - $candidate) < $spine_pitch - 0.001} {
                    set free 0
                }
            }
            if {$free} {
                set chosen $candidate
                break
            }
        }
        if {$chosen eq ""} {
            error "kadro_res: no room for the riser of $net at switch $bit"
        }
        lappend taken $chosen
        square via2 $chosen $bar_y 0.28
        lappend risers [list $net $chosen $bar_y]
    }
}

# switch channel: tracks on metal2, metal3 from the taps down and from the switches up
foreach item [concat $drops $risers] {
    lassign $item net x y
    set track $ladder_track($net)
    rect metal3 [expr {$x - $spine_width / 2}] [expr {min($y, $track) - 0.2}] [expr {$x + $spine_width / 2}] \
        [expr {max($y, $track) + 0.2}]
    square via2 $x $track 0.28
    lappend channel_x($net) $x
}
foreach net $channel_nets {
    set xs [lsort -real $channel_x($net)]
    rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$ladder_track($net) - $track_width / 2}] \
        [expr {[lindex $xs end] + 0.3}] [expr {$ladder_track($net) + $track_width / 2}]
}

# ports
set index 0
foreach net $ports {
    incr index
    if {[info exists port_at($net)]} {
        lassign $port_at($net) x y layer
    } elseif {[info exists spine_x($net)]} {
        set x $spine_x($net)
        set y [track_y $spine_high($net) $net]
        set layer metal3
    } else {
        set channel [lindex [dict keys [dict get $net_channels $net]] 0]
        set x [expr {[lindex $track_span($channel,$net) 0] + 0.3}]
        set y [track_y $channel $net]
        set layer metal2
    }
    square $layer $x $y 0.3
    label $net c $layer
    port make $index
}

select top cell
puts "kadro_core: [box values]"
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
