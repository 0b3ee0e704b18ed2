units microns
snap internal
drc off
load tia_core -force

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y {long v}} {
    set dx [expr {$long eq "h" ? 0.16 : 0.13}]
    set dy [expr {$long eq "h" ? 0.13 : 0.16}]
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# generated device centred on x y
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

# source and drain strips of a device centred on x, finger pitch l + 0.29
proc strip {x l nf i} {
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}]
}

# three stages in one row, each with m1 and m3 below, m2 above;
# gates contacted on the inner side only, so sources run out to the rings
set pitch 8.5
set stages {0 8.5 17.0}
set yp 8.2
set nbot -2.655
set ptop [expr {$yp + 2.5 + 0.18}]
set pbot [expr {$yp - 2.5 + 0.18}]
set yout -0.3
set ypout 8.0
set ylink 4.1

foreach xs $stages n {1 2 3} {
    device m1_$n nfet_01v8 [expr {$xs - 1.7}] 0 w 5 l 0.35 nf 4 guard 1 botc 0 viagb 100
    device m3_$n nfet_01v8 [expr {$xs + 2.3}] -0.5 w 4 l 0.35 nf 2 guard 1 botc 0 viagb 100
    device m2_$n pfet_01v8_lvt $xs $yp w 5 l 0.35 nf 4 guard 1 topc 0 viagt 100

    # m1: sources to the ring, drains to the out rail, gates up to m2
    for {set i 0} {$i <= 4} {incr i} {
        set x [expr {$xs - 1.7 + ($i - 2) * 0.64}]
        if {$i % 2} {
            via1 $x $yout
        } else {
            rect m1 [expr {$x - 0.115}] [expr {$nbot - 0.5}] [expr {$x + 0.115}] $nbot
        }
    }
    rect m1 [expr {$xs - 2.815}] 2.505 [expr {$xs - 0.585}] 2.78
    rect m1 [expr {$xs - 1.85}] 2.505 [expr {$xs - 1.55}] [expr {$pbot - 0.205}]

    # m3: diode, gate down to the out rail
    foreach i {0 2} {
        set x [expr {$xs + 2.3 + ($i - 1) * 0.64}]
        rect m1 [expr {$x - 0.115}] [expr {$nbot - 0.5}] [expr {$x + 0.115}] $nbot
    }
    via1 [expr {$xs + 2.3}] $yout
    rect m1 [expr {$xs + 1.825}] 1.505 [expr {$xs + 2.775}] 1.78
    via1 [expr {$xs + 2.3}] 1.6425 h
    rect m2 [expr {$xs + 2.17}] $yout [expr {$xs + 2.43}] 1.6425
    rect m2 [expr {$xs - 2.6}] [expr {$yout - 0.25}] [expr {$xs + 2.8}] [expr {$yout + 0.25}]

    # m2: sources up to the ring, drains to its out rail
    for {set i 0} {$i <= 4} {incr i} {
        set x [expr {$xs + ($i - 2) * 0.64}]
        if {$i % 2} {
            via1 $x $ypout
        } else {
            rect m1 [expr {$x - 0.115}] $ptop [expr {$x + 0.115}] [expr {$ptop + 0.5}]
        }
    }
    rect m1 [expr {$xs - 1.85}] [expr {$pbot - 0.435}] [expr {$xs + 1.115}] [expr {$pbot - 0.205}]
    rect m2 [expr {$xs - 1.5}] [expr {$ypout - 0.25}] [expr {$xs + 1.5}] [expr {$ypout + 0.25}]

    # stage output on metal3, then over to the next stage's gate
    set xo [expr {$xs + 0.6}]
    rect m3 [expr {$xo - 0.2}] $yout [expr {$xo + 0.2}] $ypout
    via2 $xo $yout
    via2 $xo $ypout
    if {$n < 3} {
        via2 $xo $ylink
        rect m2 $xo [expr {$ylink - 0.15}] [expr {$xs + $pitch - 1.7}] [expr {$ylink + 0.15}]
        via1 [expr {$xs + $pitch - 1.7}] $ylink
    }
}

# dummies at both ends of the row, tied off
foreach {name x} {dn_l -5.5 dn_r 22.45} {
    device $name nfet_01v8 $x 0 w 5 l 0.35 nf 2 guard 1 botc 0 viagb 100
    rect m1 [expr {$x - 0.76}] [expr {$nbot - 0.5}] [expr {$x + 0.76}] 2.78
}
foreach {name x} {dp_l -3.7 dp_r 20.7} {
    device $name pfet_01v8_lvt $x $yp w 5 l 0.35 nf 2 guard 1 topc 0 viagt 100
    rect m1 [expr {$x - 0.76}] [expr {$pbot - 0.435}] [expr {$x + 0.76}] [expr {$ptop + 0.5}]
}
rect nwell -5.3 [expr {$yp - 3.45}] 22.5 [expr {$yp + 3.45}]
rect m1 -6.8 [expr {$nbot - 0.59}] 23.8 [expr {$nbot - 0.36}]
rect m1 -5.0 [expr {$ptop + 0.36}] 22.0 [expr {$ptop + 0.59}]


# rf, two segments in series under the row, both ends at the top;
# each further segment adds two contact ends, about 3% of rf
set segments 2
set length [expr {42.2 / $segments}]
set half [expr {$length / 2.0}]
set xr 3.0
set yr [expr {-4.6 - $half - 2.91}]
device rf res_high_po_1p41 $xr $yr l $length nx $segments guard 1 viagt 100 viagb 100
proc segment {i} {
    return [expr {$::xr + ($i - ($::segments - 1) / 2.0) * 1.89}]
}
for {set i 0} {$i < $segments - 1} {incr i} {
    set y [expr {$i % 2 ? $yr + $half + 1.75 : $yr - $half - 1.75}]
    rect m1 [expr {[segment $i] - 0.655}] [expr {$y - 0.15}] [expr {[segment [expr {$i + 1}]] + 0.655}] [expr {$y + 0.15}]
}
set yend [expr {$yr + $half + 1.85}]
rect m1 [expr {$xr - 0.2}] [expr {$yr + $half + 2.6}] [expr {$xr + 0.2}] [expr {$nbot - 0.4}]

# clamp in its own p-well: deep n-well under the device and its ring,
# closed by an n-well ring tapped to vdd
set xc 15.0
set yc -11.0
device clamp nfet_01v8_lvt $xc $yc w 5 l 0.35 nf 9 guard 1 viagb 100
set ytop [expr {$yc + 1.0}]
set yfb [expr {$yc - 1.0}]
for {set i 0} {$i <= 9} {incr i} {
    via1 [expr {$xc + ($i - 4.5) * 0.64}] [expr {$i % 2 ? $ytop : $yfb}]
}
foreach g {1 -1} {
    rect m1 [expr {$xc - 3.035}] [expr {$yc + $g * 2.66}] [expr {$xc + 3.035}] [expr {$yc + $g * 2.935}]
}
via1 $xc [expr {$yc + 2.7975}] h
rect m2 [expr {$xc - 0.13}] $ytop [expr {$xc + 0.13}] [expr {$yc + 2.7975}]
via1 [expr {$xc - 2.0}] [expr {$yc - 3.285}] h
rect m2 [expr {$xc - 2.13}] [expr {$yc - 3.285}] [expr {$xc - 1.87}] $yfb

rect dnwell [expr {$xc - 5.215}] [expr {$yc - 5.05}] [expr {$xc + 5.215}] [expr {$yc + 5.05}]
foreach {x1 y1 x2 y2} {-5.715 -5.55 5.715 -3.95  -5.715 3.95 5.715 5.55
                       -5.715 -5.55 -4.115 5.55  4.115 -5.55 5.715 5.55} {
    rect nwell [expr {$xc + $x1}] [expr {$yc + $y1}] [expr {$xc + $x2}] [expr {$yc + $y2}]
}
foreach {x1 y1 x2 y2} {-4.915 -4.75 4.915 -4.75  -4.915 4.75 4.915 4.75
                       -4.915 -4.75 -4.915 4.75  4.915 -4.75 4.915 4.75} {
    set x1 [expr {$xc + $x1}]
    set x2 [expr {$xc + $x2}]
    set y1 [expr {$yc + $y1}]
    set y2 [expr {$yc + $y2}]
    rect nsubdiff [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect nsubdiffcont [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect li [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    rect viali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect m1 [expr {$x1 - 0.175}] [expr {$y1 - 0.175}] [expr {$x2 + 0.175}] [expr {$y2 + 0.175}]
}

# clamp to rf: tia_out on top, fb below, up to the ends of rf
set xfb [segment 0]
set xout [segment [expr {$segments - 1}]]
rect m2 [expr {$xout - 0.13}] [expr {$ytop - 0.25}] [expr {$xc + 3.2}] [expr {$ytop + 0.25}]
rect m2 [expr {$xfb - 0.13}] [expr {$yfb - 0.25}] [expr {$xc + 3.2}] [expr {$yfb + 0.25}]
rect m2 [expr {$xout - 0.13}] $ytop [expr {$xout + 0.13}] $yend
rect m2 [expr {$xfb - 0.13}] $yfb [expr {$xfb + 0.13}] $yend
via1 $xout $yend
via1 $xfb $yend

# tia_out strap of stage 3 down to the clamp, vdd of the ring up to the row
set xo3 [expr {[lindex $stages 2] + 0.6}]
rect m3 [expr {$xo3 - 0.2}] $ytop [expr {$xo3 + 0.2}] $yout
via2 $xo3 $ytop
set xv [expr {$xc + 4.915}]
set yv [expr {$ptop + 0.475}]
via1 $xv [expr {$yc + 4.0}]
via2 $xv [expr {$yc + 4.0}]
rect m3 [expr {$xv - 0.2}] [expr {$yc + 4.0}] [expr {$xv + 0.2}] $yv
via2 $xv $yv
via1 $xv $yv h

# ports and probed nets
foreach {net layer x y} [list \
        pd m1 -1.7 $ylink  fb m2 $xfb $yfb  tia_out m3 $xo3 2.0 \
        n1 m3 0.6 2.0  n2 m3 9.1 2.0  vdd m1 -4.8 $yv  vss m1 -6.6 [expr {$nbot - 0.475}]] {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}

save tia_core
writeall force
quit -noprompt
