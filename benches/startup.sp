Yersub start-up from a 10 us VIN ramp at 20 uA, then a release to zero load

* timing: the trim search ends near 213 us, the load is released at 250 us and the run ends 100 us later
.param iload=20u load_later=0 load_change=250u supply={vdd} reg_code=8
.param stop=350u
.csparam stop={stop}

.include benches/lib/whole.sp
.include benches/lib/chip.sp
.csparam step_cap={step_cap}

.control
save v(vll) v(vout) v(osc) i(vload) i(vreplica) v(input_energy) v(converter_energy)
tran 20n $&stop 0 $&step_cap
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vll) v(vout) v(osc) i(vload) i(vreplica) v(input_energy) v(converter_energy)
.endc
.end
