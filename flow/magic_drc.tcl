# magic -dnull -noconsole -rcfile sky130A.magicrc flow/magic_drc.tcl, from the GDS's folder
gds read cal_sar.gds
load cal_sar
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup

foreach {why boxes} [drc listall why] {
  puts "drc: $why ([llength $boxes])"
}
puts "magic_drc_errors = [drc list count total]"
quit -noprompt
