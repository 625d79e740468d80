Yersub start-up from a 10 us VIN ramp at 20 uA

.param iload=20u
.include benches/lib/whole.sp

.control
save v(vll) v(vout)
tran 20n 250u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vll) v(vout)
.endc
.end
