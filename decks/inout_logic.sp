* opxtalk: $title
$header

vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 $iovdd
viovss iovss 0 0
$instances

.control
set num_threads=1
op
$prints
quit
.endc
.end
