Yersub start-up from a 10 us VIN ramp at 20 uA

.param iload=20u
.include benches/lib/whole.sp

.control
save v(vll) v(vout)
* The 0.7 ns step cap is a workaround: a longer step across a clock edge lets the PSP Newton iteration
* diverge to NaN, and ngspice then stops with "Timestep too small".
tran 20n 220u 0 0.7n
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vll) v(vout)
.endc
.end
