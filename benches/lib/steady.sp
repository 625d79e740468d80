* Steady state at one load: V_LL, V_OUT, ripple and efficiencies from the simulator's own energy

* timing: the trim search ends near 213 us, and the window follows it
.param iload=10u load_later={iload} load_change=1 supply={vdd} reg_code=8
.param window_start=225u window_stop=250u
.csparam window_start={window_start}
.csparam window_stop={window_stop}

.include benches/lib/whole.sp
.include benches/lib/chip.sp
.include benches/lib/steady_measure.sp
