Yersub steady state at 10 uA beside the model, at the oscillator code of the model's own trim search

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$KIT_CELLS

* The script sets osc_code. With the code held there is no trim search to wait for, so the window
* follows start-up.
.param iload=10u load_later={iload} load_change=1 supply={vdd} reg_code=8 osc_code=8
.param window_start=75u window_stop=100u
.csparam window_start={window_start}
.csparam window_stop={window_stop}

.include benches/lib/whole.sp
.include benches/lib/chip_held.sp
.include benches/lib/steady_measure.sp
