Yersub steady state at 10 uA beside the model, whole circuit through signoff's header and netlist

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$KIT_CELLS
.include benches/lib/steady.sp
