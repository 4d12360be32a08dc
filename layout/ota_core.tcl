# ----------------------------------------------------------------------
# ota_core.tcl            Magic layout of the OTA core with boosters
# ----------------------------------------------------------------------

# ---------------------------------------------------------------- devices
# Sizes as in the schematics: W is the total width, spread over ng fingers.

set devices {
    xota {
        XM1   n 240u  1u    60  TAIL  VBN   VSS   VSS
        XM2   n 120u  0.2u  48  XPN   INP   TAIL  VSS
        XM3   n 120u  0.2u  48  XPP   INN   TAIL  VSS
        XM4   p 240u  0.3u  60  XPP   VBP   VDD   VDD
        XM5   p 240u  0.3u  60  XPN   VBP   VDD   VDD
        XM6   p 360u  0.2u  30  OUTP  GPP   XPP   VDD
        XM7   p 360u  0.2u  30  OUTN  GPN   XPN   VDD
        XM8   n 160u  0.3u  30  OUTP  GNP   XNP   VSS
        XM9   n 160u  0.3u  30  OUTN  GNN   XNN   VSS
        XM10  n 150u  1u    30  XNP   VCMFB VSS   VSS
        XM11  n 150u  1u    30  XNN   VCMFB VSS   VSS
    }
    xbp {
        XMN0  n 12u   2u    2   XN1   IB    VSS   VSS
        XMN1  n 12u   2u    2   VBP   IB    XN1   VSS
        XMN2  n 10.2u 2u    2   XN2   IB    VSS   VSS
        XMN3  n 10.2u 2u    2   VBPC  IB    XN2   VSS
        XMQ1  p 0.9u  4u    1   NQ    VBPC  VDD   VDD
        XMQ2  p 2.7u  0.5u  1   VBPC  VBPC  NQ    VDD
        XMP0  p 3u    3u    1   YP    VBP   VDD   VDD
        XMP1  p 2.7u  0.5u  1   VBP   VBPC  YP    VDD
        XMP2  p 3u    3u    1   YN    VBP   VDD   VDD
        XMP3  p 2.7u  0.5u  1   VBNC  VBPC  YN    VDD
        XMQ4  n 3u    2u    1   VBNC  VBNC  NQN   VSS
        XMQ3  n 1.05u 2u    1   NQN   VBNC  VSS   VSS
        XMB0  n 8u    2u    4   XB    IB    VSS   VSS
        XMB1  n 4u    2u    4   IB    VBNC  XB    VSS
        XMT0  n 60u   2u    10  TAIL  IB    VSS   VSS
        XM1   n 10.8u 0.5u  4   FOLDN INP   TAIL  VSS
        XM2   n 10.8u 0.5u  4   FOLDP INN   TAIL  VSS
        XM3   p 42u   3u    14  FOLDP VBP   VDD   VDD
        XM4   p 42u   3u    14  FOLDN VBP   VDD   VDD
        XM5   p 18u   0.5u  3   OUTP  VBPC  FOLDP VDD
        XM6   p 18u   0.5u  3   OUTN  VBPC  FOLDN VDD
        XM7   n 21u   2u    7   OUTP  VBNC  SNKP  VSS
        XM8   n 21u   2u    7   OUTN  VBNC  SNKN  VSS
        XM9   n 42u   2u    7   SNKP  IB    VSS   VSS
        XM10  n 42u   2u    7   SNKN  IB    VSS   VSS
        XMCA  p 3u    3u    1   CMA   VBP   VDD   VDD
        XMCB  p 3u    3u    1   CMB   VBP   VDD   VDD
        XMSA1 p 6u    1u    2   VSS   OUTP  CMA   CMA
        XMSA2 p 6u    1u    2   CMC   VREF  CMA   CMA
        XMSB1 p 6u    1u    2   VSS   OUTN  CMB   CMB
        XMSB2 p 6u    1u    2   CMC   VREF  CMB   CMB
        XMD   n 1.5u  1u    1   CMC   CMC   VSS   VSS
        XM11  n 3u    1u    2   FOLDP CMC   VSS   VSS
        XM12  n 3u    1u    2   FOLDN CMC   VSS   VSS
    }
    xbn {
        XMN0  p 27.2u 2u    2   XN1   IB    VDD   VDD
        XMN1  p 27.2u 2u    2   VBN   IB    XN1   VDD
        XMN2  p 27.2u 2u    2   XN2   IB    VDD   VDD
        XMN3  p 27.2u 2u    2   VBNC  IB    XN2   VDD
        XMQ1  n 0.3u  4u    1   NQ    VBNC  VSS   VSS
        XMQ2  n 1.2u  1u    1   VBNC  VBNC  NQ    VSS
        XMP0  n 1u    3u    1   YP    VBN   VSS   VSS
        XMP1  n 1.2u  1u    1   VBN   VBNC  YP    VSS
        XMP2  n 1u    3u    1   YN    VBN   VSS   VSS
        XMP3  n 1.2u  1u    1   VBPC  VBNC  YN    VSS
        XMQ4  p 6.8u  2u    1   VBPC  VBPC  NQP   VDD
        XMQ3  p 2.4u  2u    1   NQP   VBPC  VDD   VDD
        XMB0  p 27u   2u    4   XB    IB    VDD   VDD
        XMB1  p 13.6u 2u    4   IB    VBPC  XB    VDD
        XMT0  p 136u  2u    10  TAIL  IB    VDD   VDD
        XM1   p 24u   0.5u  8   FOLDN INP   TAIL  TAIL
        XM2   p 24u   0.5u  8   FOLDP INN   TAIL  TAIL
        XM3   n 14u   3u    14  FOLDP VBN   VSS   VSS
        XM4   n 14u   3u    14  FOLDN VBN   VSS   VSS
        XM5   n 8u    1u    4   OUTP  VBNC  FOLDP VSS
        XM6   n 8u    1u    4   OUTN  VBNC  FOLDN VSS
        XM7   p 48u   2u    7   OUTP  VBPC  SRCP  VDD
        XM8   p 48u   2u    7   OUTN  VBPC  SRCN  VDD
        XM9   p 96u   2u    7   SRCP  IB    VDD   VDD
        XM10  p 96u   2u    7   SRCN  IB    VDD   VDD
        XMCA  n 1u    3u    1   CMA   VBN   VSS   VSS
        XMCB  n 1u    3u    1   CMB   VBN   VSS   VSS
        XMSA1 n 2u    1u    1   VDD   OUTP  CMA   VSS
        XMSA2 n 2u    1u    1   CMC   VREF  CMA   VSS
        XMSB1 n 2u    1u    1   VDD   OUTN  CMB   VSS
        XMSB2 n 2u    1u    1   CMC   VREF  CMB   VSS
        XMD   p 3.4u  1u    1   CMC   CMC   VDD   VDD
        XM11  p 6.8u  1u    2   FOLDP CMC   VDD   VDD
        XM12  p 6.8u  1u    2   FOLDN CMC   VDD   VDD
    }
}

# ---------------------------------------------------------------- instances
# Pins of each cell and the core nets they meet, as in spice/ota_core.spice.

set instances {
    xota {INP INN OUTP OUTN XPP XPN XNP XNN GPP GPN GNP GNN VCMFB VBN VBP VDD VSS}
         {INP INN OUTP OUTN XPP XPN XNP XNN GPP GPN GNP GNN VCMFB VBN VBP VDD VSS}
    xbp  {INP INN OUTP OUTN IB VREF VDD VSS}
         {XPN XPP GPP GPN IBP VCP VDD VSS}
    xbn  {INP INN OUTP OUTN IB VREF VDD VSS}
         {XNN XNP GNP GNN IBN VCN VDD VSS}
}

set ports {INP INN OUTP OUTN VCMFB VBN VBP VCP VCN IBN IBP VDD VSS}

# ---------------------------------------------------------------- rows
# Rows from the bottom up: cell, body net and units. A unit DEV:N takes N
# fingers of DEV, DEV alone takes them all, and -:N is a dummy of N fingers
# sized as the first device of the row and tied to the body net.

set rows {
    xota n VSS  {-:2 XM1:10 XM1:10 XM1:10 XM1:10 XM1:10 XM1:10 -:2}
    xota n VSS  {-:2 XM2:12 XM3:12 XM3:12 XM2:12 -:2}
    xota n VSS  {-:2 XM3:12 XM2:12 XM2:12 XM3:12 -:2}
    xota n VSS  {-:2 XM10:5 XM11:5 XM11:5 XM10:5 XM10:5 XM11:5 XM11:5 XM10:5
                 XM10:5 XM11:5 XM11:5 XM10:5 -:2}
    xota n VSS  {-:2 XM8:5 XM9:5 XM9:5 XM8:5 XM8:5 XM9:5 XM9:5 XM8:5
                 XM8:5 XM9:5 XM9:5 XM8:5 -:2}
    xota p VDD  {-:2 XM4:10 XM5:10 XM5:10 XM4:10 XM4:10 XM5:10 XM5:10 XM4:10
                 XM4:10 XM5:10 XM5:10 XM4:10 -:2}
    xota p VDD  {-:2 XM6:5 XM7:5 XM7:5 XM6:5 XM6:5 XM7:5 XM7:5 XM6:5
                 XM6:5 XM7:5 XM7:5 XM6:5 -:2}

    xbp  n VSS  {-:1 XM1:1 XM2:1 XM2:1 XM1:1 XM1:1 XM2:1 XM2:1 XM1:1 -:1}
    xbp  n VSS  {XMT0 XMN0 XMN1 XMN2 XMN3 XMQ4 XMQ3 XMB0 XMB1 XMD XM11 XM12}
    xbp  n VSS  {-:1 XM9:1 XM10:1 XM10:1 XM9:1 XM9:1 XM10:1 XM10:1 XM9:1
                 XM9:1 XM10:1 XM10:1 XM9:1 XM9:1 XM10:1 -:1}
    xbp  n VSS  {-:1 XM7:1 XM8:1 XM8:1 XM7:1 XM7:1 XM8:1 XM8:1 XM7:1
                 XM7:1 XM8:1 XM8:1 XM7:1 XM7:1 XM8:1 -:1}
    xbp  p VDD  {-:1 XM3:7 XM4:7 XM4:7 XM3:7 -:1}
    xbp  p VDD  {-:1 XM5:1 XM6:1 XM6:1 XM5:1 XM5:1 XM6:1 -:1
                 XMQ1 XMQ2 XMP0 XMP1 XMP2 XMP3 XMCA XMCB}
    xbp  p CMA  {XMSA1:1 XMSA2:1 XMSA2:1 XMSA1:1}
    xbp  p CMB  {XMSB1:1 XMSB2:1 XMSB2:1 XMSB1:1}

    xbn  n VSS  {-:1 XM3:7 XM4:7 XM4:7 XM3:7 -:1}
    xbn  n VSS  {-:1 XM5:1 XM6:1 XM6:1 XM5:1 XM5:1 XM6:1 XM6:1 XM5:1 -:1
                 XMQ1 XMQ2 XMP0 XMP1 XMP2 XMP3 XMCA XMCB}
    xbn  n VSS  {XMSA1 XMSA2 XMSB1 XMSB2}
    xbn  p TAIL {-:1 XM1:2 XM2:2 XM2:2 XM1:2 XM1:2 XM2:2 XM2:2 XM1:2 -:1}
    xbn  p VDD  {-:1 XM9:1 XM10:1 XM10:1 XM9:1 XM9:1 XM10:1 XM10:1 XM9:1
                 XM9:1 XM10:1 XM10:1 XM9:1 XM9:1 XM10:1 -:1}
    xbn  p VDD  {-:1 XM7:1 XM8:1 XM8:1 XM7:1 XM7:1 XM8:1 XM8:1 XM7:1
                 XM7:1 XM8:1 XM8:1 XM7:1 XM7:1 XM8:1 -:1}
    xbn  p VDD  {XMT0 XMN0 XMN1 XMN2 XMN3 XMQ4 XMQ3 XMB0 XMB1 XMD XM11 XM12}
}

# ---------------------------------------------------------------- geometry
# Lengths in um. Tracks run on Metal3, straps on Metal2 and spines on Metal4.

set unit_gap      0.60
set track_width   0.30
set supply_width  1.00
set track_space   0.40
set tap_gap       0.50
set tap_height    0.30
set well_margin   0.50
set row_gap       1.50
set spine_space   0.50
set strap_width   0.20
set supplies      {VDD VSS}

# ---------------------------------------------------------------- helpers

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc microns {value} {
    return [expr {[string trimright $value u] * 1.0}]
}

proc net_width {net} {
    global supplies supply_width track_width
    if {[lsearch $supplies $net] >= 0} {return $supply_width}
    return $track_width
}

# ---------------------------------------------------------------- net names
# Inner nets of a cell take the instance name as prefix (xbp_VBP), as in
# the flattened schematic.

foreach {cell pins nets} $instances {
    foreach pin $pins net $nets {set netmap($cell,$pin) $net}
}

proc core_net {cell net} {
    global netmap
    if {[info exists netmap($cell,$net)]} {return $netmap($cell,$net)}
    return ${cell}_$net
}

foreach {cell table} $devices {
    foreach {name kind width length fingers drain gate source body} $table {
        set device($cell,$name) [list $kind [microns $width] [microns $length] $fingers \
            [core_net $cell $drain] [core_net $cell $gate] [core_net $cell $source] \
            [core_net $cell $body]]
        set left($cell,$name) $fingers
    }
}

# ---------------------------------------------------------------- units

drc off
load ota_core -quiet
box values 0 0 0 0

set unit_count 0
set row_list {}

foreach {cell kind body units} $rows {
    set body [core_net $cell $body]
    set first ""
    foreach unit $units {
        set name [lindex [split $unit :] 0]
        if {$name ne "-"} {set first $name; break}
    }
    set placed {}
    foreach unit $units {
        lassign [split $unit :] name count
        if {$name eq "-"} {
            lassign $device($cell,$first) type width length fingers
            set finger_width [expr {$width / $fingers}]
            set terminals [list $body $body $body]
        } else {
            lassign $device($cell,$name) type width length fingers drain gate source bulk
            if {$type ne $kind || $bulk ne $body} {error "$cell $name does not fit its row"}
            set finger_width [expr {$width / $fingers}]
            if {$count eq ""} {set count $fingers}
            set left($cell,$name) [expr {$left($cell,$name) - $count}]
            set terminals [list $drain $gate $source]
        }
        lappend placed [list $type [snap $finger_width] $length $count $terminals]
    }
    lappend row_list [list $kind $body $placed]
}

foreach key [array names left] {
    if {$left($key) != 0} {error "device $key has $left($key) fingers not placed"}
}

# ---------------------------------------------------------------- rows

set generator(n) sg13g2::sg13_lv_nmos
set generator(p) sg13g2::sg13_lv_pmos

set y 0.0
set tracks {}

foreach row $row_list {
    lassign $row kind body placed

    # track order
    set low_nets [list $body]
    set high_nets {}
    foreach unit $placed {
        lassign [lindex $unit 4] drain gate source
        foreach net [list $drain $source] {
            if {[lsearch $low_nets $net] < 0} {lappend low_nets $net}
        }
        if {[lsearch $high_nets $gate] < 0} {lappend high_nets $gate}
    }

    # source and drain tracks
    foreach net $low_nets {
        set half [expr {[net_width $net] / 2.0}]
        set y [expr {$y + $half}]
        set track_y($net,low) $y
        set y [expr {$y + $half + $track_space}]
    }
    set tap_y [expr {$y + $tap_gap + $tap_height / 2.0}]
    set device_y [expr {$tap_y + $tap_height / 2.0 + $tap_gap}]

    # devices
    set x 0.0
    set top $device_y
    set straps {}
    set gate_straps {}
    foreach unit $placed {
        lassign $unit type finger_width length count terminals
        lassign $terminals drain gate source
        incr unit_count
        # Fingers under 0.3 um get a dogbone, which the generator's own gate
        # contact would short, so their poly is contacted further up here.
        set dogbone [expr {$finger_width < 0.3}]
        box values [snap $x]um [snap $device_y]um [snap $x]um [snap $device_y]um
        magic::gencell $generator($type) unit$unit_count w $finger_width l $length nf $count \
            guard 0 topc [expr {!$dogbone}] botc 0 conn_gates 1 full_metal 1 doports 0 \
            viasrc 100 viadrn 100 viagate 0
        select cell unit$unit_count
        lassign [box values] llx lly urx ury
        select clear

        # The generator starts each cell at its box and puts the first drain
        # on the left. A PMOS cell is bounded by its own well, 0.31 um out.
        set pitch [expr {$length + ($dogbone ? 0.44 : 0.38)}]
        set diffusion_y [expr {$lly + ($type eq "p" ? 0.31 : 0.18)}]
        set centre_y [expr {$diffusion_y + $finger_width / 2.0}]
        set first_x [expr {$llx + ($type eq "p" ? 0.31 : 0.0) + 0.15}]
        for {set stripe 0} {$stripe <= $count} {incr stripe} {
            set stripe_x [expr {$first_x + $stripe * $pitch}]
            set net [expr {$stripe % 2 == 0 ? $drain : $source}]
            lappend straps [list $stripe_x $centre_y $net]
            if {$finger_width < 0.5} {
                rect m1 [expr {$stripe_x - 0.13}] [expr {$centre_y - 0.3}] \
                    [expr {$stripe_x + 0.13}] [expr {$centre_y + 0.1}]
            }
        }

        # gate contact and via
        set gate_x [expr {$first_x + $pitch / 2.0}]
        set gate_top [expr {$diffusion_y + $finger_width}]
        if {$dogbone} {
            set gate_y [expr {$gate_top + 0.5}]
            rect poly [expr {$gate_x - $length / 2.0}] $gate_top \
                [expr {$gate_x + $length / 2.0}] [expr {$gate_y + 0.15}]
            rect pc [expr {$gate_x - 0.08}] [expr {$gate_y - 0.08}] \
                [expr {$gate_x + 0.08}] [expr {$gate_y + 0.08}]
        } else {
            set gate_y [expr {$gate_top + 0.22}]
        }
        rect m1 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.105}] \
            [expr {$gate_x + 0.15}] [expr {$gate_y + 0.35}]
        rect via1 [expr {$gate_x - 0.1}] [expr {$gate_y + 0.1}] \
            [expr {$gate_x + 0.1}] [expr {$gate_y + 0.3}]
        lappend gate_straps [list $gate_x [expr {$gate_y + 0.05}] $gate]
        set ury [expr {max($ury, $gate_y + 0.35)}]
        if {$ury > $top} {set top $ury}
        set x [expr {$urx + $unit_gap}]
    }
    set row_right [expr {$x - $unit_gap}]

    # body tap under the row
    set tap_left -1.2
    set tap_right [expr {$row_right + 1.2}]
    if {$kind eq "n"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $tap_left [expr {$tap_y - 0.15}] $tap_right [expr {$tap_y + 0.15}]
    rect $contact [expr {$tap_left + 0.07}] [expr {$tap_y - 0.08}] \
        [expr {$tap_right - 0.07}] [expr {$tap_y + 0.08}]
    rect m1 [expr {$tap_left + 0.02}] [expr {$tap_y - 0.13}] \
        [expr {$tap_right - 0.02}] [expr {$tap_y + 0.13}]
    foreach tap_x [list [expr {$tap_left + 0.4}] [expr {$tap_right - 0.4}]] {
        rect via1 [expr {$tap_x - 0.1}] [expr {$tap_y - 0.1}] [expr {$tap_x + 0.1}] [expr {$tap_y + 0.1}]
        lappend straps [list $tap_x [expr {$tap_y + 0.15}] $body]
    }
    if {$kind eq "p"} {
        rect nwell [expr {$tap_left - $well_margin}] [expr {$tap_y - 0.15 - $well_margin}] \
            [expr {$tap_right + $well_margin}] [expr {$top + $well_margin}]
    }

    # straps down to the source and drain tracks
    foreach strap $straps {
        lassign $strap strap_x strap_y net
        set half [expr {[net_width $net] / 2.0}]
        set track $track_y($net,low)
        rect m2 [expr {$strap_x - $strap_width / 2.0}] [expr {$track - $half}] \
            [expr {$strap_x + $strap_width / 2.0}] $strap_y
        rect via2 [expr {$strap_x - 0.1}] [expr {$track - 0.1}] \
            [expr {$strap_x + 0.1}] [expr {$track + 0.1}]
        lappend track_ends($net,low) $strap_x
    }

    # gate tracks above
    set y [expr {$top + $tap_gap + 0.2}]
    foreach net $high_nets {
        set half [expr {[net_width $net] / 2.0}]
        set y [expr {$y + $half}]
        set track_y($net,high) $y
        set y [expr {$y + $half + $track_space}]
    }
    foreach strap $gate_straps {
        lassign $strap strap_x strap_y net
        set half [expr {[net_width $net] / 2.0}]
        set track $track_y($net,high)
        rect m2 [expr {$strap_x - $strap_width / 2.0}] $strap_y \
            [expr {$strap_x + $strap_width / 2.0}] [expr {$track + $half}]
        rect via2 [expr {$strap_x - 0.1}] [expr {$track - 0.1}] \
            [expr {$strap_x + 0.1}] [expr {$track + 0.1}]
        lappend track_ends($net,high) $strap_x
    }

    # record this row's tracks
    foreach side {low high} {
        foreach net [expr {$side eq "low" ? $low_nets : $high_nets}] {
            set ends [lsort -real $track_ends($net,$side)]
            lappend tracks [list $net $track_y($net,$side) [lindex $ends end]]
            unset track_ends($net,$side)
        }
    }
    array unset track_y
    set y [expr {$y + $row_gap}]
}

# ---------------------------------------------------------------- spines
# Each net with more than one track gets a Metal4 spine left of the rows.

foreach track $tracks {
    lassign $track net track_y track_x
    lappend net_tracks($net) [list $track_y $track_x]
}

set spine_x -2.0
foreach net [lsort [array names net_tracks]] {
    set half [expr {[net_width $net] / 2.0}]
    if {[llength $net_tracks($net)] > 1} {
        set spine_x [expr {$spine_x - $half}]
        set spine($net) $spine_x
        set spine_x [expr {$spine_x - $half - $spine_space}]
    }
}

foreach net [array names net_tracks] {
    set half [expr {[net_width $net] / 2.0}]
    set ys {}
    foreach track $net_tracks($net) {
        lassign $track track_y track_x
        lappend ys $track_y
        if {[info exists spine($net)]} {
            set start [expr {$spine($net) - $half}]
        } else {
            set start -1.0
        }
        rect m3 $start [expr {$track_y - $half}] [expr {$track_x + 0.2}] [expr {$track_y + $half}]
        if {[info exists spine($net)]} {
            set via_half [expr {$half - 0.05}]
            rect via3 [expr {$spine($net) - $via_half}] [expr {$track_y - $via_half}] \
                [expr {$spine($net) + $via_half}] [expr {$track_y + $via_half}]
        }
    }
    set ys [lsort -real $ys]
    set label_y [lindex $ys 0]
    if {[info exists spine($net)]} {
        rect m4 [expr {$spine($net) - $half}] [expr {[lindex $ys 0] - $half}] \
            [expr {$spine($net) + $half}] [expr {[lindex $ys end] + $half}]
    }
    set label_box($net) [list [expr {$start + 0.05}] [expr {$label_y - $half + 0.05}] \
        [expr {$start + 0.25}] [expr {$label_y + $half - 0.05}]]
}

# ---------------------------------------------------------------- labels
# Every net is labelled on Metal3, and the ports in the order of the subcircuit.

set index 0
foreach net [lsort [array names label_box]] {
    lassign $label_box($net) x1 y1 x2 y2
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $net c metal3
}
foreach net $ports {
    if {![info exists label_box($net)]} {error "port $net is not drawn"}
    lassign $label_box($net) x1 y1 x2 y2
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    incr index
    port make $index
}

# ---------------------------------------------------------------- output

select top cell
puts "ota_core: [llength $row_list] rows, $unit_count units, bounding box [box values] um"
writeall force
gds write ota_core.gds
quit -noprompt
