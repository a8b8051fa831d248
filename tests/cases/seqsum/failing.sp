with_sequencer test deck that stops
V1 a 0 1
R1 a 0 1k
.control
op
echo "ERROR: planted failure"
quit 1
.endc
.end
