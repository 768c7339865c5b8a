* opxtalk: $title
$header

vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 $iovdd
viovss iovss 0 0
$sources
vpad pad 0 0
xdut $ports $cell

.control
set num_threads=1
dc vpad 0 $iovdd $step
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata $table v(pad) i(vpad)
let points = length(v(pad))
print points
quit
.endc
.end
