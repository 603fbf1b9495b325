* comparator stub
vdd vdd 0 {vdd_aux}
r1 vdd 0 1k
.control
set num_threads=1
op
let x = v(vdd)
echo "delay_ns = $&x"
.endc
.end
