units microns
snap internal
drc off
load tia_core -force

source [file join [file dirname [info script]] shapes.tcl]

# three stages in one row, each with m1, m3, m4 and the trough load's nfets
# below, m2 and m6 above, all at the same place in the stage; gates are
# contacted on the inner side only, so sources run straight out to the rings
set w2 9.0
set w3 1.75
set w4 2.25
set pitch 19.0
set stages [list 0 $pitch [expr {2 * $pitch}]]
set yp 10.2
set nbot -2.655
set ptop [expr {$yp + $w2 / 2.0 + 0.18}]
set pbot [expr {$yp - $w2 / 2.0 + 0.18}]
set yout -2.0
set ypout 8.0
set ylink 4.1
set ysense 0.8
set yv [expr {$ptop + 0.475}]

# each stage's sources on a rail of their own at yfoot, vss on the rail at
# yvss below it
set yfoot [expr {$nbot - 0.475}]
set yvss -3.85
set wfoot 40
set nffoot 26

# nfet centred on x with its diffusion bottom on nbot; the sources run down
# to the stage's footer rail, so the guard ring reaches vss on li under it
proc lower {name type x w nf} {
    device $name $type $x [expr {$::nbot + $w / 2.0 + 0.155}] w $w l 0.35 nf $nf guard 1 botc 0
    rect li [expr {$x - 0.085}] $::yvss [expr {$x + 0.085}] [expr {$::nbot - 0.5}]
    rect li [expr {$x - 0.2}] [expr {$::yvss - 0.2}] [expr {$x + 0.2}] [expr {$::yvss + 0.2}]
    rect viali [expr {$x - 0.085}] [expr {$::yvss - 0.085}] [expr {$x + 0.085}] [expr {$::yvss + 0.085}]
    rect m1 [expr {$x - 0.175}] [expr {$::yvss - 0.175}] [expr {$x + 0.175}] [expr {$::yvss + 0.175}]
    return [expr {$::nbot + $w}]
}

# diode-connected nfet: sources to the ring, drains and gates to the rail at y
proc diode {name type x w nf {y ""}} {
    if {$y eq ""} {
        set y $::yout
    }
    set top [lower $name $type $x $w $nf]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x + ($i - $nf / 2.0) * 0.64}]
        if {$i % 2} {
            via1 $xs $y
        } else {
            rect m1 [expr {$xs - 0.115}] [expr {$::nbot - 0.5}] [expr {$xs + 0.115}] $::nbot
        }
    }
    set xg [expr {($nf - 1) / 2.0 * 0.64 + 0.2}]
    rect m1 [expr {$x - $xg}] [expr {$top + 0.16}] [expr {$x + $xg}] [expr {$top + 0.435}]
    via1 $x [expr {$top + 0.2975}] h
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$top + 0.2975}]
    return $top
}

# via stack from metal1 to metal3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

foreach xs $stages n {1 2 3} {
    set top [lower m1_$n nfet_01v8 [expr {$xs - 1.7}] 5 4]
    diode m3_$n nfet_01v8 [expr {$xs + 2.3}] $w3 2
    diode m4_$n nfet_01v8_lvt [expr {$xs + 5.55}] $w4 2
    device m2_$n pfet_01v8_lvt $xs $yp w $w2 l 0.35 nf 4 guard 1 topc 0 viagt 100

    # m1: sources to the ring, drains to the out rail, gates up to m2
    for {set i 0} {$i <= 4} {incr i} {
        set x [expr {$xs - 1.7 + ($i - 2) * 0.64}]
        if {$i % 2} {
            via1 $x $yout
        } else {
            rect m1 [expr {$x - 0.115}] [expr {$nbot - 0.5}] [expr {$x + 0.115}] $nbot
        }
    }
    rect m1 [expr {$xs - 2.815}] [expr {$top + 0.16}] [expr {$xs - 0.585}] [expr {$top + 0.435}]
    rect m1 [expr {$xs - 1.85}] [expr {$top + 0.16}] [expr {$xs - 1.55}] [expr {$pbot - 0.205}]
    rect m2 [expr {$xs - 2.6}] [expr {$yout - 0.25}] [expr {$xs + 8.32}] [expr {$yout + 0.25}]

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
    via2 $xo $ylink
    if {$n < 3} {
        rect m2 $xo [expr {$ylink - 0.15}] [expr {$xs + $pitch - 1.7}] [expr {$ylink + 0.15}]
        via1 [expr {$xs + $pitch - 1.7}] $ylink
    }

    # trough load: m8 follows from vdd into out, gated by sense, the output of
    # m5, m6 and m7, an eighth of the stage driven by out
    set x8 [expr {$xs + 8.48}]
    set x5 [expr {$xs + 11.09}]
    set x7 [expr {$xs + 13.7}]
    set top8 [lower m8_$n nfet_01v8_lvt $x8 2 1]
    via1 [expr {$x8 - 0.32}] $yout
    stack [expr {$x8 + 0.32}] -1.2
    rect m3 [expr {$x8 + 0.17}] -1.2 [expr {$x8 + 0.47}] $yv
    stack [expr {$x8 + 0.32}] $yv
    rect m1 [expr {$x8 - 0.2}] [expr {$top8 + 0.16}] [expr {$x8 + 0.2}] [expr {$top8 + 0.435}]
    via1 $x8 [expr {$top8 + 0.2975}] h
    rect m2 [expr {$x8 - 0.13}] [expr {$top8 + 0.2975}] [expr {$x8 + 0.13}] $ysense

    set top5 [lower m5_$n nfet_01v8 $x5 2.5 1]
    rect m1 [expr {$x5 - 0.435}] [expr {$nbot - 0.5}] [expr {$x5 - 0.205}] $nbot
    stack [expr {$x5 + 0.32}] -1.2
    rect m1 [expr {$x5 - 0.2}] [expr {$top5 + 0.16}] [expr {$x5 + 0.2}] [expr {$top5 + 0.435}]
    rect m1 [expr {$x5 - 0.15}] [expr {$top5 + 0.16}] [expr {$x5 + 0.15}] [expr {$pbot - 0.205}]
    via1 $x5 $ylink
    if {$n == 3} {
        rect m2 $xo [expr {$ylink - 0.15}] [expr {$x5 + 0.13}] [expr {$ylink + 0.15}]
    }

    set top7 [lower m7_$n nfet_01v8 $x7 1 1]
    rect m1 [expr {$x7 - 0.435}] [expr {$nbot - 0.5}] [expr {$x7 - 0.205}] $nbot
    via1 [expr {$x7 + 0.32}] -2.2
    rect m2 [expr {$x7 - 0.13}] -2.36 [expr {$x7 + 0.45}] -2.04
    rect m1 [expr {$x7 - 0.2}] [expr {$top7 + 0.16}] [expr {$x7 + 0.2}] [expr {$top7 + 0.435}]
    via1 $x7 [expr {$top7 + 0.2975}] h
    rect m2 [expr {$x7 - 0.13}] -2.36 [expr {$x7 + 0.13}] $ysense
    rect m2 [expr {$x8 - 0.13}] [expr {$ysense - 0.15}] [expr {$x7 + 0.13}] [expr {$ysense + 0.15}]

    device m6_$n pfet_01v8_lvt $x5 [expr {$pbot + 2.25 - 0.18}] w 4.5 l 0.35 nf 1 guard 1 topc 0 viagt 100
    rect m1 [expr {$x5 - 0.435}] [expr {$pbot + 4.5}] [expr {$x5 - 0.205}] [expr {$ptop + 0.5}]
    rect m1 [expr {$x5 - 0.2}] [expr {$pbot - 0.435}] [expr {$x5 + 0.2}] [expr {$pbot - 0.205}]
    stack [expr {$x5 + 0.32}] $ypout
    rect m3 [expr {$x5 + 0.17}] -1.2 [expr {$x5 + 0.47}] $ypout
    via2 [expr {$x5 + 0.32}] $ysense
}

# dummies at both ends of the row, tied off
set xlast [lindex $stages 2]
foreach {name x} [list dn_l -5.5 dn_r [expr {$xlast + 16.53}]] {
    lower $name nfet_01v8 $x 5 2
    rect m1 [expr {$x - 0.76}] [expr {$nbot - 0.5}] [expr {$x + 0.76}] [expr {$nbot + 5.435}]
    rect m1 [expr {$x - 0.76}] [expr {$yvss - 0.15}] [expr {$x + 0.76}] [expr {$nbot - 0.36}]
}
foreach {name x} [list dp_l -3.7 dp_r [expr {$xlast + 13.83}]] {
    device $name pfet_01v8_lvt $x $yp w $w2 l 0.35 nf 2 guard 1 topc 0 viagt 100
    rect m1 [expr {$x - 0.76}] [expr {$pbot - 0.435}] [expr {$x + 0.76}] [expr {$ptop + 0.5}]
}
rect nwell -5.3 [expr {$pbot - 1.13}] [expr {$xlast + 15.64}] [expr {$ptop + 0.77}]
rect m1 -6.8 [expr {$yvss - 0.15}] [expr {$xlast + 17.87}] [expr {$yvss + 0.15}]

rect m1 -5.0 [expr {$ptop + 0.36}] [expr {$xlast + 15.2}] [expr {$ptop + 0.59}]

# rf in equal segments under the row, fb at the top of the first, tia_out at the
# top of the last; the clamp body taps the string after segment $tap
set segments 8
set length 3.9
set tap 4
set half [expr {$length / 2.0}]
set xr 3.5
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
rect m1 [expr {$xr - 0.2}] [expr {$yr + $half + 2.6}] [expr {$xr + 0.2}] $yvss
set xbody [expr {([segment [expr {$tap - 1}]] + [segment $tap]) / 2.0}]
set ybody [expr {($tap - 1) % 2 ? $yr + $half + 1.75 : $yr - $half - 1.75}]

# clamp in its own p-well, the square hole of an n-well ring tapped to vdd,
# with the deep n-well under the hole and the inner part of the ring; the hole
# has the p-well area that the compression map assumed
set clamp_w 45
set clamp_nf 9
set pw_area 65.0
set wellx [expr {round(sqrt($pw_area) * 50) / 100.0}]
set welly $wellx
set xc 26.5
set yc -11.5
set fw [expr {double($clamp_w) / $clamp_nf}]
device clamp nfet_01v8_lvt $xc $yc w $fw l 0.35 nf $clamp_nf guard 1 viagt 100 botc 0 viasrc 50 viadrn 50
set yd [expr {$yc - 0.155}]
set ytop [expr {$yd + 0.9}]
set yfb [expr {$yd - 0.9}]
for {set i 0} {$i <= $clamp_nf} {incr i} {
    via1 [expr {$xc + ($i - $clamp_nf / 2.0) * 0.64}] [expr {$i % 2 ? $ytop : $yfb}] h
}
set xg [expr {($clamp_nf - 1) / 2.0 * 0.64 + 0.155}]
rect m1 [expr {$xc - $xg}] [expr {$yd + $fw / 2.0 + 0.16}] [expr {$xc + $xg}] [expr {$yd + $fw / 2.0 + 0.435}]
set ygate [expr {$yd + $fw / 2.0 + 0.2975}]
via1 $xc $ygate h
rect m2 [expr {$xc - 0.13}] $ytop [expr {$xc + 0.13}] $ygate

set x1 [expr {$xc - $wellx}]
set x2 [expr {$xc + $wellx}]
set y1 [expr {$yc - $welly}]
set y2 [expr {$yc + $welly}]
rect dnwell [expr {$x1 - 1.1}] [expr {$y1 - 1.1}] [expr {$x2 + 1.1}] [expr {$y2 + 1.1}]
rect nwell [expr {$x1 - 1.6}] [expr {$y1 - 1.6}] [expr {$x2 + 1.6}] $y1
rect nwell [expr {$x1 - 1.6}] $y2 [expr {$x2 + 1.6}] [expr {$y2 + 1.6}]
rect nwell [expr {$x1 - 1.6}] $y1 $x1 $y2
rect nwell $x2 $y1 [expr {$x2 + 1.6}] $y2
set xt1 [expr {$x1 - 0.8}]
set xt2 [expr {$x2 + 0.8}]
set yt1 [expr {$y1 - 0.8}]
set yt2 [expr {$y2 + 0.8}]
foreach {a b c d} [list $xt1 $yt1 $xt2 $yt1  $xt1 $yt2 $xt2 $yt2  $xt1 $yt1 $xt1 $yt2  $xt2 $yt1 $xt2 $yt2] {
    rect nsubdiff [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$d + 0.3}]
    rect nsubdiffcont [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    rect li [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    rect viali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    rect m1 [expr {$a - 0.175}] [expr {$b - 0.175}] [expr {$c + 0.175}] [expr {$d + 0.175}]
}
puts "p-well hole [expr {2 * $wellx}] um x [expr {2 * $welly}] um"

# clamp to rf: tia_out and fb rails over both, up to the ends of rf
set xfb [segment 0]
set xout [segment [expr {$segments - 1}]]
set xo3 [expr {[lindex $stages 2] + 0.6}]
rect m2 [expr {$xout - 0.13}] [expr {$ytop - 0.15}] [expr {$xo3 + 0.2}] [expr {$ytop + 0.15}]
rect m2 [expr {$xfb - 0.13}] [expr {$yfb - 0.15}] [expr {$xc + 3.1}] [expr {$yfb + 0.15}]
rect m2 [expr {$xout - 0.13}] $ytop [expr {$xout + 0.13}] $yend
rect m2 [expr {$xfb - 0.13}] $yfb [expr {$xfb + 0.13}] $yend
via1 $xout $yend
via1 $xfb $yend

# body from the tap of rf over to the clamp's ring on metal3, which stops
# short of the tia_out strap of stage 3
set xtie [expr {$xc - 2.0}]
set ytie [expr {$yd + $fw / 2.0 + 0.785}]
set xturn [expr {$xtie + 1.0}]
via1 $xbody $ybody h
via2 $xbody $ybody
rect m3 [expr {$xbody - 0.2}] [expr {$ybody - 0.2}] [expr {$xturn + 0.2}] [expr {$ybody + 0.2}]
via2 $xturn $ybody
rect m2 [expr {$xtie - 0.13}] [expr {$ybody - 0.13}] $xturn [expr {$ybody + 0.13}]
rect m2 [expr {$xtie - 0.13}] $ytie [expr {$xtie + 0.13}] $ybody
via1 $xtie $ytie h

# cf between rf and the clamp, under the tia_out rail and over the fb rail,
# so that neither plate runs beside the other net
set cf_w 3.6
set cf_l 2.5
set xf 16.0
set yf [expr {$ytop - $cf_l / 2.0 - 1.9}]
device cf cap_mim_m3_1 $xf $yf w $cf_w l $cf_l
via2 [expr {$xf + 2.4}] $yfb
via3 [expr {$xf - 1.0}] $ytop
via2 [expr {$xf - 1.0}] $ytop
rect m4 [expr {$xf - 1.25}] [expr {$yf + $cf_l / 2.0 - 0.4}] [expr {$xf - 0.75}] $ytop

# tia_out strap of stage 3 down to the clamp, vdd of the ring up to the row
rect m3 [expr {$xo3 - 0.2}] $ytop [expr {$xo3 + 0.2}] $yout
via2 $xo3 $ytop
set xv $xt2
via1 $xv [expr {$yc + 4.0}]
via2 $xv [expr {$yc + 4.0}]
rect m3 [expr {$xv - 0.2}] [expr {$yc + 4.0}] [expr {$xv + 0.2}] $yv
via2 $xv $yv
via1 $xv $yv h
rect m1 [expr {[lindex $stages 2] + 4.9}] [expr {$ptop + 0.36}] [expr {$xv + 0.3}] [expr {$ptop + 0.59}]

# footers in a row under rf and the clamp, one under each stage at the same
# place. Keep them out from between the stages and rf: there they lengthened
# the tia_out strap to the clamp, and its capacitance cost trough margin.
# Each stage's rail comes down on metal4, drains reach a rail of their own on
# metal2, sources go up to vss and gates to the en rail below
set xfoot 5.2
set xstrap 9.68
set yrail -17.8
set ytap [expr {$yrail - 0.72}]
set topfoot [expr {$ytap - 0.475}]
set botfoot [expr {$topfoot - $wfoot}]
set yen [expr {$botfoot - 0.2975}]
rect m1 [expr {$xfoot - 9.0}] [expr {$ytap - 0.15}] [expr {$xlast + $xfoot + 9.0}] [expr {$ytap + 0.15}]
foreach xs $stages n {1 2 3} {
    set x [expr {$xs + $xfoot}]
    rect m1 [expr {$xs - 3.2}] [expr {$yfoot - 0.14}] [expr {$xs + 13.6}] [expr {$yfoot + 0.14}]
    rect m1 [expr {$x - 8.0}] [expr {$yrail - 0.14}] [expr {$x + 8.0}] [expr {$yrail + 0.14}]
    set xv4 [expr {$xs + $xstrap}]
    foreach y [list $yfoot $yrail] {
        via1 $xv4 $y h
        via2 $xv4 $y
        via3 $xv4 $y
    }
    rect m4 [expr {$xv4 - 0.25}] $yrail [expr {$xv4 + 0.25}] $yfoot
    device foot_$n nfet_01v8 $x [expr {$topfoot - $wfoot / 2.0 - 0.155}] w $wfoot l 0.35 nf $nffoot guard 1 topc 0 viagt 100 viagb 100
    for {set i 0} {$i <= $nffoot} {incr i} {
        set xi [expr {$x + ($i - $nffoot / 2.0) * 0.64}]
        if {$i % 2} {
            via1 $xi [expr {$topfoot - 0.5}]
            rect m2 [expr {$xi - 0.13}] [expr {$topfoot - 0.5}] [expr {$xi + 0.13}] $yrail
            via1 $xi $yrail h
        } else {
            rect m1 [expr {$xi - 0.115}] $topfoot [expr {$xi + 0.115}] [expr {$topfoot + 0.5}]
        }
    }
    set xg [expr {($nffoot - 1) / 2.0 * 0.64 + 0.2}]
    rect m1 [expr {$x - $xg}] [expr {$botfoot - 0.435}] [expr {$x + $xg}] [expr {$botfoot - 0.16}]
    foreach dx {-6.4 0 6.4} {
        via1 [expr {$x + $dx}] $yen h
    }
}
rect m2 [expr {$xfoot - 8.0}] [expr {$yen - 0.15}] [expr {$xlast + $xfoot + 8.0}] [expr {$yen + 0.15}]

# vss of the footers up the left edge to the row's rail
rect m1 -6.8 [expr {$ytap - 0.15}] [expr {$xfoot - 9.0}] [expr {$ytap + 0.15}]
rect m1 -6.8 [expr {$ytap - 0.15}] -6.2 $yvss

# ports and probed nets
foreach {net layer x y} [list \
        pd m1 -1.7 $ylink  fb m2 $xfb $yfb  tia_out m3 $xo3 2.0 \
        n1 m3 0.6 2.0  n2 m3 [expr {$pitch + 0.6}] 2.0  body m3 [expr {$xbody + 2.0}] $ybody \
        vdd m1 -4.8 $yv  vss m1 -6.6 $yvss  en m2 [expr {$xfoot - 7.5}] $yen] {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}

save tia_core
writeall force
quit -noprompt
