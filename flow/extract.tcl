gds read $::env(FLOW_RESULTS)/6_final.gds
load gaybo_cal_fsm
select top cell

# DRC
drc euclidean on
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
puts "magic_drc = $count"

# EXTRACT
extract do local
extract all
ext2spice lvs
ext2spice -o gaybo_cal_fsm.spice
quit -noprompt
