# vcdl layout, run by make layout in build/layout

# device sizes, W and L in um
array set size {
    starve_p         {4    0.5}
    switch_p         {3.3  0.18}
    switch_n         {0.42 0.15}
    starve_n         {3    2}
    diode_p          {2    0.5}
    diode_switch_p   {1.5  0.25}
    branch_gate_p    {1    0.15}
    clamp_n          {0.42 2}
    branch_n         {1    0.15}
    branch_starve_n  {3    2}
    reset_p          {0.42 0.25}
    hold_n           {0.42 0.15}
    inverse_p        {1.08 0.15}
    inverse_en_p     {0.84 0.15}
    inverse_n        {0.42 0.15}
    inverse_en_n     {0.42 0.15}
    enable_p         {0.42 0.15}
    enable_n         {0.42 0.15}
    tap_first_p      {2.52 0.25}
    tap_first_n      {1.26 0.25}
    tap_second_p     {2.5  0.25}
    tap_second_n     {0.84 0.15}
    load_p           {0.84 0.15}
    load_n           {0.42 0.15}
}

# taps whose detector output only drives a load inside the block
set loaded_taps {1 2 3 4 7}

# Columns left to right, each a PMOS over an NMOS: {name size gate drain source}.
# The two devices of a column share their gate net, or the PMOS gate track lies
# at least two tracks above the NMOS one, because their gate stubs meet in the
# middle channel. The bias branch keeps vbp short, and both inputs sit next to
# the output riser. M17 stands alone right of the inputs, since its gate is the
# output and takes the io track's output side.
set stage_columns {
    {{M15 enable_p en enb vdda}          {M16 enable_n en enb vssa}}
    {{M6 diode_switch_p enb pe vdda}      {M10 hold_n enb vbp vssa}}
    {{M9 reset_p inb pd vdda}           {M7 branch_n inb vbp nb}}
    {{M5 diode_p vbp vbp pd}            {M8 branch_starve_n vctrl nb vssa}}
    {{}                                  {M18 clamp_n vctrl vbp vssa}}
    {{M1 starve_p vbp px vdda}           {M4 starve_n vctrl nx vssa}}
    {{M12 inverse_en_p en inb vdda}      {M14 inverse_en_n en ns vssa}}
    {{M11 inverse_p in inb vdda}         {M13 inverse_n in inb ns}}
    {{M2 switch_p in out px}             {M3 switch_n in out nx}}
    {{M17 branch_gate_p out pd pe}}
}

# Tracks of each channel, bottom to top, in and out sharing the io track.
# Nets that rise between the channels take the tracks nearest the rows.
# A vssa track runs the whole row between the vctrl strap and en, so that
# en's step at sleep entry couples into the supply and not into vctrl.
set stage_tracks {
    bottom {ns nb nx enb inb vbp out}
    middle {vctrl vssa en enb inb io vbp}
    top    {out vbp inb enb px pd pe}
}

# Risers on metal3: {net device channels}. Each stands on the right edge of
# its device's column, clear of the gate stubs below, or at the cell's right
# edge for "end".
set stage_risers {
    {enb M15 {bottom middle top}}
    {vbp M9 {bottom middle top}}
    {inb M12 {bottom middle top}}
    {out end {bottom middle top}}
}

# tap buffers follow their stage in the row, so the tap stays in the middle channel
set tap_columns {
    {{A1P tap_first_p tap am vdda}       {A1N tap_first_n tap am vssa}}
    {{B1P tap_first_p tap bm vdda}       {B1N tap_first_n tap bm vssa}}
    {{A2P tap_second_p am tb vdda}       {A2N tap_second_n am tb vssa}}
    {{B2P tap_second_p bm db vdda}       {B2N tap_second_n bm db vssa}}
}
set load_column {{LP load_p db vdda vdda} {LN load_n db vssa vssa}}

set tap_tracks {
    bottom {- - - db tb bm am}
    middle {vctrl vssa en am bm tap db}
    top    {am bm tb db - -}
}

set tap_risers {
    {am A1P {bottom middle top}}
    {bm B1P {bottom middle top}}
    {tb A2P {bottom top}}
    {db B2P {bottom top}}
}

# pre-stage floor, a weak inverter from line_in to t0 left of xpre
array set size {
    floor_enable_p   {0.42 0.15}
    floor_enable_n   {0.42 0.15}
    floor_input_p    {0.84 0.15}
    floor_input_n    {0.42 0.15}
    floor_limit_p    {1.68 0.5}
    floor_limit_n    {0.42 1.5}
    floor_hold_p     {0.42 0.15}
    floor_hold_n     {0.42 0.15}
}
set floor_columns {
    {{M88 floor_enable_p en floor_enb vdda}  {M89 floor_enable_n en floor_enb vssa}}
    {{M90 floor_hold_p en floor_p vdda}       {M86 floor_limit_n en t0 floor_n}}
    {{M84 floor_limit_p floor_enb t0 floor_p} {M87 floor_hold_n floor_enb floor_n vssa}}
    {{M83 floor_input_p in floor_p vdda}      {M85 floor_input_n in floor_n vssa}}
}

# The middle channel keeps the row's vctrl, en and io tracks where the stage has them.
# floor_enb takes the first free one, since every column shares its gate net.
proc floor_middle {tracks} {
    set middle [lmap net [dict get $tracks middle] {expr {$net in {vctrl vssa en io} ? $net : "-"}}]
    lset middle [lsearch -exact $middle -] floor_enb
    return $middle
}
set floor_tracks [dict create \
    bottom {- - - - floor_n floor_enb t0} \
    middle [floor_middle $stage_tracks] \
    top    {t0 floor_enb floor_p - - -}]
set floor_risers {
    {floor_enb M88 {bottom middle top}}
    {t0 M84 {bottom top}}
}

# dummies at the row ends, gates tied to their rails through tie columns
set left_columns {
    {tie vssa}
    {tie vdda}
    {{DL1P starve_p vdda vdda vdda}      {DL1N starve_n vssa vssa vssa}}
    {{DL2P enable_p vdda vdda vdda}      {DL2N enable_n vssa vssa vssa}}
}
set right_columns {
    {{DR2P switch_p vdda vdda vdda}      {DR2N switch_n vssa vssa vssa}}
    {{DR1P starve_p vdda vdda vdda}      {DR1N starve_n vssa vssa vssa}}
    {tie vdda}
    {tie vssa}
}
set left_tracks {
    bottom {- - - - - - -}
    middle {vctrl vssa en - - io vdda}
    top    {- - - - - -}
}
set right_tracks {
    bottom {- - - - - - -}
    middle {vctrl vssa en - - - vdda}
    top    {- - - - - -}
}

# Grid and rules, um. Everything is drawn on the 5 nm grid.
set rail_margin 0.8
set track_pitch 0.5
set track_width 0.3
set strap_width 0.8
set edge_margin 0.25
set column_gap 1.0
set riser_inset 0.45

proc u {microns} { expr {int(round($microns * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    lappend ::vias [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
}

proc via2 {x y} {
    lappend ::vias [list via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]]
}

proc paint_vias {} {
    foreach v $::vias { rect {*}$v }
    set ::vias {}
}
set vias {}

proc is_tie {column} { expr {[lindex $column 0] eq "tie"} }

proc column_pitch {column} {
    if {[is_tie $column]} { return [expr {0.15 + $::column_gap}] }
    set length 0
    foreach dev $column {
        if {$dev eq ""} continue
        set l [lindex $::size([lindex $dev 1]) 1]
        if {$l > $length} { set length $l }
    }
    expr {$length + $::column_gap}
}

proc device_model {dev index} {
    expr {$index == 0 ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}
}

# Learn where the generator puts diffusion and gate contact inside a device's
# bounding box, once for each size, from a copy drawn far outside the block.
proc learn {model w l} {
    set key "$model $w $l"
    if {[info exists ::shape($key)]} { return $::shape($key) }
    set pmos [string match *pfet* $model]
    box values [u -2000] [u -2000] [u -2000] [u -2000]
    magic::gencell sky130::$model probe w $w l $l nf 1 guard 0 \
        topc [expr {!$pmos}] botc $pmos
    select cell probe
    set bbox [box values]
    select clear
    box values {*}$bbox
    select area [expr {$pmos ? "pdiff" : "ndiff"}]
    set diff [select bbox]
    select clear
    select area polycont
    set contact [select bbox]
    select clear
    select cell probe
    delete
    set x0 [lindex $bbox 0]
    set y0 [lindex $bbox 1]
    set shape {}
    foreach {name value origin} [list \
        dx1 [lindex $diff 0] $x0  dy1 [lindex $diff 1] $y0 \
        dx2 [lindex $diff 2] $x0  dy2 [lindex $diff 3] $y0 \
        cy1 [lindex $contact 1] $y0  cy2 [lindex $contact 3] $y0] {
        dict set shape $name [expr {($value - $origin) / 200.0}]
    }
    set ::shape($key) $shape
    return $shape
}

# the row's heights follow from the tallest devices of every cell in it
proc band {name cell_lists tracks} {
    global rail_margin track_pitch strap_width
    set up 0
    set down 0
    set well 0
    foreach columns $cell_lists {
        foreach column $columns {
            if {[is_tie $column]} continue
            foreach dev $column index {0 1} {
                if {$dev eq ""} continue
                lassign $::size([lindex $dev 1]) w l
                set s [learn [device_model $dev $index] $w $l]
                if {$index == 1} {
                    set up [expr {max($up, [dict get $s cy2] + 0.03 - [dict get $s dy1])}]
                } else {
                    set down [expr {max($down, [dict get $s dy2] - [dict get $s cy1] + 0.03)}]
                    set well [expr {max($well, [dict get $s dy2])}]
                }
            }
        }
    }
    upvar #0 $name g
    lassign [lmap channel {bottom middle top} {llength [dict get $tracks $channel]}] nb nm nt
    set g(rail_s) $rail_margin
    set g(bottom) {}
    for {set i 0} {$i < $nb} {incr i} {
        lappend g(bottom) [expr {$g(rail_s) + 0.54 + $track_pitch * $i}]
    }
    set g(n_row) [expr {[lindex $g(bottom) end] + 0.46}]
    set first [expr {$g(n_row) + $up + 0.2 + $strap_width / 2}]
    set g(middle) [list $first]
    for {set i 1} {$i < $nm} {incr i} {
        lappend g(middle) [expr {$first + $strap_width / 2 + 0.29 + $track_pitch * ($i - 1)}]
    }
    set g(n_pad) [expr {$g(n_row) + $up}]
    set g(p_pad) [expr {[lindex $g(middle) end] + 0.46}]
    set g(p_row) [expr {$g(p_pad) + $down}]
    set g(top) {}
    for {set i 0} {$i < $nt} {incr i} {
        lappend g(top) [expr {$g(p_row) + 0.46 + $track_pitch * $i}]
    }
    set g(rail_d) [expr {[lindex $g(top) end] + 0.54}]
    set g(height) [expr {$g(rail_d) + $rail_margin}]
    set g(well) [expr {$g(p_row) - $well - 0.1}]
}

proc track_y {geometry channel tracks net} {
    upvar #0 $geometry g
    if {$channel eq "middle" && ($net eq "in" || $net eq "out")} { set net io }
    set slot [lsearch -exact [dict get $tracks $channel] $net]
    if {$slot < 0} { error "no $channel track for $net" }
    lindex $g($channel) $slot
}

proc track_use {channel net x} {
    lappend ::use($channel,$net) $x
}

proc column_centers {columns start} {
    set x $start
    set centers {}
    foreach column $columns {
        set pitch [column_pitch $column]
        lappend centers [expr {$x + $pitch / 2}]
        set x [expr {$x + $pitch}]
    }
    return $centers
}

proc column_of {columns name} {
    set i 0
    foreach column $columns {
        if {![is_tie $column]} {
            foreach dev $column { if {[lindex $dev 0] eq $name} { return $i } }
        }
        incr i
    }
    error "no device $name"
}

proc column_edge {columns name {start ""}} {
    if {$start eq ""} { set start $::edge_margin }
    set column [column_of $columns $name]
    expr {[lindex [column_centers $columns $start] $column] + [column_pitch [lindex $columns $column]] / 2}
}

# One cell of the row: rails with taps, devices in two rows, stubs to the
# tracks, tracks on metal2 and risers on metal3 between the channels.
proc draw_cell {cell geometry columns tracks risers edges width {start ""} {points {}}} {
    upvar #0 $geometry g
    global edge_margin track_width strap_width riser_inset
    load $cell
    array unset ::use

    # rails and taps
    set ys $g(rail_s)
    set yd $g(rail_d)
    # Taps stop short of the cell edges, so the well encloses the N-tap where a row ends.
    set w $width
    rect nwell 0 $g(well) $w [expr {$yd + 0.45}]
    foreach {y tap contact} [list $ys psd psc $yd nsd nsc] {
        rect $tap 0.2 [expr {$y - 0.25}] [expr {$w - 0.2}] [expr {$y + 0.25}]
        rect $contact 0.35 [expr {$y - 0.085}] [expr {$w - 0.35}] [expr {$y + 0.085}]
        rect li 0.3 [expr {$y - 0.17}] [expr {$w - 0.3}] [expr {$y + 0.17}]
        rect mcon 0.35 [expr {$y - 0.085}] [expr {$w - 0.35}] [expr {$y + 0.085}]
        rect m1 0 [expr {$y - 0.24}] $w [expr {$y + 0.24}]
    }

    # devices and their stubs
    if {$start eq ""} { set start $edge_margin }
    set centers [column_centers $columns $start]
    foreach {channel net px} $points { track_use $channel $net $px }
    foreach column $columns xc $centers {
        if {[is_tie $column]} {
            set net [lindex $column 1]
            set ty [track_y $geometry middle $tracks $net]
            track_use middle $net $xc
            via1 $xc $ty
            if {$net eq "vssa"} {
                rect m1 [expr {$xc - 0.115}] $ys [expr {$xc + 0.115}] [expr {$ty + 0.16}]
            } else {
                rect m1 [expr {$xc - 0.115}] [expr {$ty - 0.16}] [expr {$xc + 0.115}] $yd
            }
            continue
        }
        foreach dev $column index {0 1} {
            if {$dev eq ""} continue
            lassign $dev name key gate drain source
            lassign $::size($key) w l
            set model [device_model $dev $index]
            set s [learn $model $w $l]
            set pmos [expr {$index == 0}]
            set half [expr {([dict get $s dx2] - [dict get $s dx1]) / 2}]
            set left [expr {$xc - $half - [dict get $s dx1]}]
            # rows line up on the gate contacts, which keeps the gate stubs short
            if {$pmos} {
                set bottom [expr {$g(p_pad) - [dict get $s cy1] + 0.03}]
            } else {
                set bottom [expr {$g(n_pad) - [dict get $s cy2] - 0.03}]
            }
            box values [u $left] [u $bottom] [u $left] [u $bottom]
            magic::gencell sky130::$model $name w $w l $l nf 1 guard 0 \
                topc [expr {!$pmos}] botc $pmos
            set dy1 [expr {$bottom + [dict get $s dy1]}]
            set dy2 [expr {$bottom + [dict get $s dy2]}]
            set cy1 [expr {$bottom + [dict get $s cy1]}]
            set cy2 [expr {$bottom + [dict get $s cy2]}]
            set sx [expr {$xc - $half + 0.145}]
            set dx [expr {$xc + $half - 0.145}]

            # gate stub into the middle channel
            set ty [track_y $geometry middle $tracks $gate]
            track_use middle $gate $xc
            via1 $xc $ty
            if {$pmos} {
                rect m1 [expr {$xc - 0.115}] [expr {$ty - 0.16}] [expr {$xc + 0.115}] $cy2
            } else {
                rect m1 [expr {$xc - 0.115}] $cy1 [expr {$xc + 0.115}] [expr {$ty + 0.16}]
            }

            # source and drain stubs, PMOS up and NMOS down
            foreach net [list $source $drain] sdx [list $sx $dx] {
                set x1 [expr {$sdx - 0.115}]
                set x2 [expr {$sdx + 0.115}]
                if {$pmos && $net eq "vdda"} {
                    rect m1 $x1 [expr {$dy2 - 0.05}] $x2 $yd
                } elseif {!$pmos && $net eq "vssa"} {
                    rect m1 $x1 $ys $x2 [expr {$dy1 + 0.05}]
                } elseif {$pmos} {
                    set ty [track_y $geometry top $tracks $net]
                    track_use top $net $sdx
                    rect m1 $x1 [expr {$dy2 - 0.05}] $x2 [expr {$ty + 0.16}]
                    via1 $sdx $ty
                } else {
                    set ty [track_y $geometry bottom $tracks $net]
                    track_use bottom $net $sdx
                    rect m1 $x1 [expr {$ty - 0.16}] $x2 [expr {$dy1 + 0.05}]
                    via1 $sdx $ty
                }
            }
        }
    }

    # risers
    foreach riser $risers {
        lassign $riser net where channels
        if {$where eq "end"} {
            set rx [expr {$width - $riser_inset}]
        } else {
            set rx [column_edge $columns $where $start]
        }
        set ys_list {}
        foreach channel $channels {
            set ty [track_y $geometry $channel $tracks $net]
            lappend ys_list $ty
            track_use $channel $net $rx
            via2 $rx $ty
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys_list] - 0.17}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys_list] + 0.17}]
        rect m3 [expr {$rx - 0.17}] $y1 [expr {$rx + 0.17}] $y2
    }

    # tracks
    foreach channel {bottom middle top} {
        foreach net [dict get $tracks $channel] {
            if {$net eq "-"} continue
            set names [list $net]
            if {$net eq "io"} { set names {in out io} }
            foreach name $names {
                set xs {}
                if {[info exists ::use($channel,$name)]} { set xs $::use($channel,$name) }
                set x1 {}
                set x2 {}
                if {[llength $xs]} {
                    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
                    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
                }
                foreach edge $edges {
                    lassign $edge c n side
                    if {$c ne $channel || $n ne $name} continue
                    if {$side eq "left" || $side eq "both"} { set x1 0 }
                    if {$side eq "right" || $side eq "both"} { set x2 $width }
                    if {$x1 eq ""} { set x1 0 }
                    if {$x2 eq ""} { set x2 $width }
                }
                if {$x1 eq ""} continue
                set ty [lindex $g($channel) [lsearch -exact [dict get $tracks $channel] $net]]
                set half [expr {$name eq "vctrl" ? $strap_width / 2 : $track_width / 2}]
                rect m2 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
            }
        }
    }

    paint_vias
    return $centers
}

proc cell_width {columns extra} {
    set width [expr {2 * $::edge_margin + $extra}]
    foreach column $columns { set width [expr {$width + [column_pitch $column]}] }
    return $width
}

# cells
snap internal
load vcdl
set tap_load_columns [concat $tap_columns [list $load_column]]
band stage_band [list $stage_columns $tap_load_columns $left_columns $right_columns $floor_columns] $stage_tracks

set stage_width [cell_width $stage_columns [expr {2 * $riser_inset - $edge_margin}]]
set tap_width [cell_width $tap_load_columns 0]
set left_width [cell_width $left_columns 0]
set right_width [cell_width $right_columns 0]
set floor_width [cell_width $floor_columns 0]
set io_y [track_y stage_band middle $stage_tracks io]
set riser_x [expr {$stage_width - $riser_inset}]

proc via_stack {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# The line runs from each output riser over the tap buffers to the next
# stage's inputs on metal4, above every track, and lands between the two
# input columns.
set centers [column_centers $stage_columns $edge_margin]
set land [expr {([lindex $centers [column_of $stage_columns M11]] + [lindex $centers [column_of $stage_columns M2]]) / 2}]
draw_cell vcdl_stage stage_band $stage_columns $stage_tracks $stage_risers \
    {{middle out right} {middle vctrl both} {middle vssa both} {middle en both}} $stage_width "" [list middle in $land]
rect m4 0 [expr {$io_y - 0.17}] [expr {$land + 0.2}] [expr {$io_y + 0.17}]
rect m4 [expr {$riser_x - 0.3}] [expr {$io_y - 0.17}] $stage_width [expr {$io_y + 0.17}]
via_stack $land $io_y
rect via3 [expr {$riser_x - 0.16}] [expr {$io_y - 0.16}] [expr {$riser_x + 0.16}] [expr {$io_y + 0.16}]

set tap_edges {{middle tap left} {middle vctrl both} {middle vssa both} {middle en both}}
draw_cell vcdl_tap stage_band $tap_columns $tap_tracks $tap_risers $tap_edges $tap_width
rect m4 0 [expr {$io_y - 0.17}] $tap_width [expr {$io_y + 0.17}]
draw_cell vcdl_tap_load stage_band $tap_load_columns $tap_tracks \
    [lreplace $tap_risers 3 3 {db B2P {bottom middle top}}] $tap_edges $tap_width
rect m4 0 [expr {$io_y - 0.17}] $tap_width [expr {$io_y + 0.17}]

draw_cell vcdl_end_left stage_band $left_columns $left_tracks {} \
    {{middle io both} {middle vctrl both} {middle vssa both} {middle en both}} $left_width
rect m4 0 [expr {$io_y - 0.17}] $left_width [expr {$io_y + 0.17}]
via_stack [expr {$left_width - 0.4}] $io_y
draw_cell vcdl_end_right stage_band $right_columns $right_tracks {} \
    {{middle vctrl both} {middle vssa both} {middle en both}} $right_width

draw_cell vcdl_floor stage_band $floor_columns $floor_tracks $floor_risers \
    {{middle io both} {middle vctrl both} {middle vssa both} {middle en both}} $floor_width
rect m4 0 [expr {$io_y - 0.17}] $floor_width [expr {$io_y + 0.17}]

# top cell: stages and tap buffers alternate along one row
load vcdl
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $name
}

set stages {xpre x1 x2 x3 x4 x5 x6 x7 x8 xdummy}
place vcdl_end_left end_left 0 0
place vcdl_floor floor $left_width 0
set x [expr {$left_width + $floor_width}]
foreach stage $stages k {0 1 2 3 4 5 6 7 8 9} {
    place vcdl_stage $stage $x 0
    set stage_x($k) $x
    set x [expr {$x + $stage_width}]
    if {$k > 8} continue
    set cell [expr {$k in $loaded_taps ? "vcdl_tap_load" : "vcdl_tap"}]
    place $cell tap$k $x 0
    set tap_x($k) $x
    set x [expr {$x + $tap_width}]
}
place vcdl_end_right end_right $x 0
set line_width [expr {$x + $right_width}]

# The floor's t0 crosses xpre on metal4 at the top channel's first track, clear of the
# line on metal4, from riser to riser.
proc riser_via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
set floor_t0_y [track_y stage_band top $floor_tracks t0]
set floor_t0_x [expr {$left_width + [column_edge $floor_columns M84]}]
set pre_t0_x [expr {$stage_x(0) + $riser_x}]
riser_via3 $floor_t0_x $floor_t0_y
riser_via3 $pre_t0_x $floor_t0_y
rect m4 $floor_t0_x [expr {$floor_t0_y - 0.17}] $pre_t0_x [expr {$floor_t0_y + 0.17}]

# ports and line taps, labelled on metal in this cell
proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} { port make $index }
}

proc riser_label {name x y index} {
    port_label $name m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}] $index
}

set vctrl_y [lindex $stage_band(middle) 0]
set en_y [track_y stage_band middle $stage_tracks en]
set label_y [track_y stage_band middle $stage_tracks enb]
port_label line_in m2 0 [expr {$io_y - 0.15}] 0.4 [expr {$io_y + 0.15}] 1
port_label vctrl m2 0 [expr {$vctrl_y - 0.4}] 0.4 [expr {$vctrl_y + 0.4}] 2
port_label en m2 0 [expr {$en_y - 0.15}] 0.4 [expr {$en_y + 0.15}] 3
for {set k 0} {$k <= 8} {incr k} {
    riser_label t${k}b [expr {$tap_x($k) + [column_edge $tap_columns A2P]}] $label_y [expr {4 + $k}]
    riser_label t$k [expr {$stage_x($k) + $riser_x}] $label_y 0
}
foreach k {0 5 6 8} index {13 14 15 16} {
    riser_label d${k}b [expr {$tap_x($k) + [column_edge $tap_columns B2P]}] $label_y $index
}
set vs $stage_band(rail_s)
set vd $stage_band(rail_d)
port_label vdda m1 0 [expr {$vd - 0.24}] 0.4 [expr {$vd + 0.24}] 17
port_label vssa m1 0 [expr {$vs - 0.24}] 0.4 [expr {$vs + 0.24}] 18

select top cell
puts "vcdl: [format %.2f $line_width] x [format %.2f $stage_band(height)] um"
gds write vcdl.gds
quit -noprompt
