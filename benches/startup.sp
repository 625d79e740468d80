Yersub start-up from a 10 us VIN ramp at 20 uA

* timing: the trim search ends near 214 us, and the run ends once the last window after it is read
.param iload=20u load_later={iload} load_change=1 supply={vdd} reg_code=8
.param stop=250u
.csparam stop={stop}

.include benches/lib/whole.sp
.include benches/lib/chip.sp
.csparam step_cap={step_cap}

.control
save v(vll) v(vout) v(osc) v(input_energy) v(converter_energy)
tran 20n $&stop 0 $&step_cap
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vll) v(vout) v(osc) v(input_energy) v(converter_energy)
.endc
.end
