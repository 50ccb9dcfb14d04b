reads measure: ready rises once where two reads are asked for
vdd vdd 0 1.8
vready ready 0 pwl(0 0 100n 0 101n 1.8 300n 1.8 301n 0)
vpad pad 0 pwl(0 0 150n 0.7 400n 0.7 550n 1.203)
v3 s3 0 0.701
v5 s5 0 1.2
r3 s3 0 1k
r5 s5 0 1k
rpad pad 0 1k
rready ready 0 1k
.tran 1n 800n
.control
run
compose reads_channels values 3 5
let reads_delay = 150n
source benches/measure/reads.ctl
let first = reads_errors[0]
let second = reads_errors[1]
echo "first_error = $&first"
echo "second_error = $&second"
echo "max_error = $&reads_max_err"
.endc
.end
