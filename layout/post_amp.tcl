units microns
snap internal
drc off
load post_amp -force

source [file join [file dirname [info script]] shapes.tcl]

# input pair, ABBA with dummies, centred on x = 0
set pw 5
set pl 0.35
foreach {name x} {a1 -6.6 b1 -2.2 b2 2.2 a2 6.6} {
    device $name nfet_01v8_lvt $x 0 w $pw l $pl nf 4 guard 1 viagb 100
}
foreach {name x} {dl -10.4 dr 10.4} {
    device $name nfet_01v8_lvt $x 0 w $pw l $pl nf 2 guard 1 viagb 100
}

# pair rails on metal2: tail below, drains in the middle, gates at the ends
set ytail -1.95
set ymir -0.65
set yout 0.65
set yinp [expr {$pw / 2.0 + 0.2975}]
set yinn [expr {-$yinp}]
rect m2 -8.7 [expr {$ytail - 0.25}] 8.7 [expr {$ytail + 0.25}]
rect m2 -8.7 [expr {$ymir - 0.25}] 8.7 [expr {$ymir + 0.25}]
rect m2 -8.7 [expr {$yout - 0.25}] 8.7 [expr {$yout + 0.25}]
rect m2 -8.7 [expr {$yinp - 0.2}] 8.7 [expr {$yinp + 0.2}]
rect m2 -8.7 [expr {$yinn - 0.2}] 8.7 [expr {$yinn + 0.2}]
foreach {x drain gate} {-6.6 ymir yinp -2.2 yout yinn 2.2 yout yinn 6.6 ymir yinp} {
    foreach i {0 2 4} {via1 [strip $x $pl 4 $i] $ytail}
    foreach i {1 3} {via1 [strip $x $pl 4 $i] [set $drain]}
    foreach g {1 -1} {
        rect m1 [expr {$x - 1.115}] [expr {$g * ($pw / 2.0 + 0.16)}] [expr {$x + 1.115}] [expr {$g * ($pw / 2.0 + 0.435)}]
    }
    via1 $x [set $gate] h
}

# pair substrate ties and dummies to vss
rect m1 -12.2 -3.39 12.2 -3.18
foreach x {-10.4 10.4} {
    rect m1 [expr {$x - 0.76}] -3.39 [expr {$x + 0.76}] [expr {$pw / 2.0 + 0.435}]
}


# mirror pair, same order above, sources up to the ring, gates joined below
set mw 10
set ml 0.8
set ym 10.2
foreach {name x} {c1 -9.3 d1 -3.1 d2 3.1 c2 9.3} {
    device $name pfet_01v8_lvt $x $ym w $mw l $ml nf 4 guard 1 topc 0 viagt 100
}
foreach {name x} {el -14.45 er 14.45} {
    device $name pfet_01v8_lvt $x $ym w $mw l $ml nf 2 guard 1 topc 0 viagt 100
}
rect nwell -16.4 [expr {$ym - 6.1}] 16.4 [expr {$ym + 6.1}]

# gates contacted on one side only: the diffusion moves 0.18 um (p) or 0.155 um (n)
# to the other side, whose ring metal then lies 0.36 to 0.59 um from it
set ytop [expr {$ym + $mw / 2.0 + 0.18}]
set ybot [expr {$ym - $mw / 2.0 + 0.18}]
set ybar [expr {$ybot - 0.32}]
rect m1 -11.32 [expr {$ybot - 0.435}] 11.32 [expr {$ybot - 0.205}]
rect m1 -16.085 [expr {$ytop + 0.36}] 16.085 [expr {$ytop + 0.59}]
set ymmir [expr {$ym - 1.5}]
set ymout [expr {$ym + 1.5}]
rect m2 -11.5 [expr {$ymmir - 0.25}] 11.5 [expr {$ymmir + 0.25}]
rect m2 -11.5 [expr {$ymout - 0.25}] 11.5 [expr {$ymout + 0.25}]
foreach {x drain} {-9.3 ymmir -3.1 ymout 3.1 ymout 9.3 ymmir} {
    foreach i {0 2 4} {
        set xs [strip $x $ml 4 $i]
        rect m1 [expr {$xs - 0.115}] $ytop [expr {$xs + 0.115}] [expr {$ytop + 0.5}]
    }
    foreach i {1 3} {via1 [strip $x $ml 4 $i] [set $drain]}
}
foreach x {-14.45 14.45} {
    rect m1 [expr {$x - 1.21}] [expr {$ybot - 0.435}] [expr {$x + 1.21}] [expr {$ytop + 0.59}]
}

# tail below, drains up to the pair, sources down to the ring
set tw 10
set tl 0.5
set yt -9.9
device tail nfet_01v8 0 $yt w $tw l $tl nf 20 guard 1 botc 0 viagb 100 viagt 100
set ybot [expr {$yt - $tw / 2.0 - 0.155}]
set ytop [expr {$yt + $tw / 2.0 - 0.155}]
set yttail [expr {$yt + 1.5}]
rect m2 -8.1 [expr {$yttail - 0.25}] 8.1 [expr {$yttail + 0.25}]
for {set i 0} {$i <= 20} {incr i} {
    set xs [strip 0 $tl 20 $i]
    if {$i % 2} {
        via1 $xs $yttail
    } else {
        rect m1 [expr {$xs - 0.115}] [expr {$ybot - 0.5}] [expr {$xs + 0.115}] $ybot
    }
}
rect m1 -7.74 [expr {$ytop + 0.16}] 7.74 [expr {$ytop + 0.39}]
foreach x {-7.9 7.5} {
    rect m1 $x [expr {$ytop + 0.67}] [expr {$x + 0.4}] -3.3
}

# straps on metal3: out and tail on the axis, mir on both sides of it
rect m3 -0.2 $yout 0.2 $ymout
via2 0 $yout
via2 0 $ymout
rect m3 -0.2 $yttail 0.2 $ytail
via2 0 $ytail
via2 0 $yttail
foreach x {-4.4 4.4} {
    rect m3 [expr {$x - 0.2}] $ymir [expr {$x + 0.2}] $ymmir
    via2 $x $ymir
    via2 $x $ymmir
    via1 $x $ybar h
    via2 $x $ybar
}

# ports, and the tail node for probes
foreach {net layer x y} [list \
        inp m2 -8.4 $yinp  inn m2 -8.4 $yinn  out m2 -8.4 $yout  mir m2 -8.4 $ymir \
        tail_bias m1 -7.5 [expr {$ytop + 0.275}]  vdd m1 -15.8 [expr {$ym + $mw / 2.0 + 0.655}] \
        vss m1 -12.0 -3.285  tail m2 -8.4 $ytail] {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}

save post_amp
writeall force
quit -noprompt
