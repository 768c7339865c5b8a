* opxtalk: $title
$header

vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 $iovdd
viovss iovss 0 0
vc2p c2p 0 $level
vpad pad 0 0
xdut vss vdd iovss iovdd c2p pad $cell

.control
set num_threads=1
dc vpad 0 $iovdd $step
$measures
quit
.endc
.end
