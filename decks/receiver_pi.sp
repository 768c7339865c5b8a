* opxtalk: $title
* Each receiver's pi on its own AC source.

$pis

.control
set num_threads=1
$measures
quit
.endc
.end
