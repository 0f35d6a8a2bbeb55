* ----------------------------------------------------------------------------
* rc.cir  RC step for the raw-file reader tests
* ----------------------------------------------------------------------------
v1 in 0 pulse(0 1 0 10p 10p 1n 2n)
r1 in out 1k
c1 out 0 100f
.options method=trap
.tran 50p 1n
.control
set num_threads=1
set filetype=binary
run
write rc.raw v(in) v(out)
quit
.endc
.end
