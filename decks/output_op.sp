* opxtalk: $title
$header

vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 $iovdd
viovss iovss 0 0
$sources
rbridge pad $far $ohms
xdut $ports $cell

.control
set num_threads=1
op
let pad_v = v(pad)
print pad_v
quit
.endc
.end
