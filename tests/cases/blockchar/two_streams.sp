* two_streams: a deck whose figures go to standard output with a note to standard error between
* them (tests/test_blockchar.py); the note stands for ngspice's own 'Note: Starting source stepping'
V1 a 0 dc 1.5
R1 a 0 1k
.control
op
let i = -i(V1) * 1000
echo "first_ma = $&i"
shell sh -c "echo Note: on standard error >&2"
echo "second_v = 1.5"
.endc
.end
