rc pulse bench
* ----------------------------------------------------------------------------
* rc_pulse.sp            kit-free RC step for the wrdata reader
* ----------------------------------------------------------------------------
vin  in  0   pulse(0 1.8 1n 100p 100p 3.9n 8n)
rs   in  out 1k
cl   out 0   1p

.options method=trap
.meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 8n
wrdata rc_pulse.txt v(in) v(out) i(vin)
let swing = maximum(v(out)) - minimum(v(out))
echo "swing = $&swing"
quit
.endc
.end
