# MAGIC FULL DECK ON THE ROUTED GDS
gds read $::env(GDS)
load wake_seq
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
puts "magic drc errors: [drc list count total]"
foreach {rule boxes} [drc listall why] {
  puts "magic drc rule: $rule ([llength $boxes])"
}
quit -noprompt
