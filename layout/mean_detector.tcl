units microns
snap internal
drc off
load mean_detector -force

source [file join [file dirname [info script]] shapes.tcl]

# rm, three segments in series inside one ring, tia_out at the top of the first;
# every extra segment adds two contact ends, about 1.2 kohm at tt
set segments 3
set pitch 0.83
set length [expr {49.5 / $segments}]
set half [expr {$length / 2.0}]
device rm res_high_po_0p35 0 0 l $length nx $segments guard 1 viagt 100
proc segment {i} {
    return [expr {($i - ($::segments - 1) / 2.0) * $::pitch}]
}
for {set i 0} {$i < $segments - 1} {incr i} {
    set y [expr {$i % 2 ? $half + 1.75 : -$half - 1.75}]
    rect m1 [expr {[segment $i] - 0.125}] [expr {$y - 0.15}] [expr {[segment [expr {$i + 1}]] + 0.125}] [expr {$y + 0.15}]
}
set xin [segment 0]
set xthr [segment [expr {$segments - 1}]]

# rails between rm and the gate row
set yin [expr {$half + 3.65}]
set ythr [expr {$yin + 0.5}]
set ycalb [expr {$yin + 1.0}]
set yvss [expr {$yin + 1.5}]
set yvdd [expr {$yin + 2.0}]
set ycal [expr {$yin + 7.6}]
foreach y [list $yin $ythr $ycalb $yvss $yvdd $ycal] {
    rect m2 -8.5 [expr {$y - 0.15}] 8.5 [expr {$y + 0.15}]
}

# transmission gate over the tia_out end, cal inverter beside it;
# gates contacted on top only, so the strips run down to the rails
set yr [expr {$yin + 4.9}]
foreach {name type x w shift src drn tie} {
        inv_n nfet_01v8 -7.0 0.42 -0.155 yvss ycalb yvss
        tg_n nfet_01v8_lvt -3.5 1.5 -0.155 yin ythr yvss
        tg_p pfet_01v8_lvt 1.8 2.25 -0.18 yin ythr yvdd
        inv_p pfet_01v8 5.3 0.84 -0.18 yvdd ycalb yvdd} {
    device $name $type $x $yr w $w l 0.35 nf 1 guard 1 botc 0 viagl 100
    set dbot [expr {$yr - $w / 2.0 + $shift}]
    set dtop [expr {$yr + $w / 2.0 + $shift}]
    foreach dx {-0.32 0.32} rail [list [set $src] [set $drn]] {
        set xs [expr {$x + $dx}]
        rect m1 [expr {$xs - 0.115}] [expr {$rail - 0.15}] [expr {$xs + 0.115}] $dbot
        via1 $xs $rail
    }
    set rail [set $tie]
    rect m1 [expr {$x - 1.005}] [expr {$rail - 0.15}] [expr {$x - 0.775}] $yr
    via1 [expr {$x - 0.89}] $rail
    set pad [expr {$type eq "nfet_01v8" || $type eq "nfet_01v8_lvt" ? 0.16 : 0.205}]
    rect m1 [expr {$x - 0.2}] [expr {$dtop + $pad}] [expr {$x + 0.2}] [expr {$dtop + $pad + 0.23}]
    set ygate [expr {$dtop + $pad + 0.115}]
    via1 $x $ygate h
    if {$name eq "tg_p"} {
        via2 $x $ygate
        rect m3 [expr {$x - 0.2}] $ycalb [expr {$x + 0.2}] $ygate
        via2 $x $ycalb
    } else {
        rect m2 [expr {$x - 0.13}] $ygate [expr {$x + 0.13}] $ycal
    }
}
rect nwell 0.3 [expr {$yr - 2.4}] 6.8 [expr {$yr + 2.4}]

# tia_out down to the first segment, the last segment up to thr, ring to vss
set yend [expr {$half + 1.85}]
set yring [expr {$half + 2.645}]
rect m2 [expr {$xin - 0.13}] $yend [expr {$xin + 0.13}] $yin
via1 $xin $yend
via1 $xthr -$yend
via2 $xthr -$yend
rect m3 [expr {$xthr - 0.2}] -$yend [expr {$xthr + 0.2}] $ythr
via2 $xthr $ythr
via1 -1.35 $yring h
via2 -1.35 $yring
rect m3 -1.55 $yring -1.15 $yvss
via2 -1.35 $yvss

# cm, 4 x 2 units of 25 um x 25 um; the generator joins each column,
# and the plate stubs of the columns are joined here, top plates above
set xc 64.52
set yc [expr {$ythr - 27.4}]
device cm cap_mim_m3_1 $xc $yc w 25 l 25 nx 4 ny 2
foreach j {0 1 2 3} {
    set xtop [expr {$xc + ($j - 1.5) * 28.06 - 0.73}]
    set xbot [expr {$xtop + 13.9}]
    rect m4 [expr {$xtop - 0.26}] [expr {$yc + 26.5}] [expr {$xtop + 0.26}] [expr {$yc + 27.0}]
    rect m4 [expr {$xbot - 0.26}] [expr {$yc - 27.0}] [expr {$xbot + 0.26}] [expr {$yc - 26.5}]
}
rect m4 7.7 [expr {$yc + 27.0}] [expr {$xc + 41.62}] [expr {$yc + 27.8}]
rect m4 6.2 [expr {$yc - 27.8}] [expr {$xc + 55.52}] [expr {$yc - 27.0}]
via2 8.0 $ythr
via3 8.0 $ythr
rect m3 6.3 [expr {$yc - 27.4}] 6.7 $yvss
via3 6.5 [expr {$yc - 27.4}]
via2 6.5 $yvss

# ports on the rails
foreach {net y} [list in $yin thr $ythr cal $ycal vdd $yvdd vss $yvss] {
    box -8.3um ${y}um -8.3um ${y}um
    label $net c m2
}

save mean_detector
writeall force
quit -noprompt
