* Two records from one run, for the model bench's runner
v1 a 0 1
r1 a 0 1k
.control
op
set wr_singlescale
set wr_vecnames
dc v1 1 2 1
wrdata first.txt v(a)
wrdata second.txt i(v1)
.endc
.end
