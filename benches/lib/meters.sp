* Ammeters and energy meters of the whole circuit, on the nets that chip.sp and chip_held.sp name

* ammeters: converter output, replica current, load
vconverter vll vll_reg 0
vreplica mon 0 0
vload vout load 0

* energy into the regulator and into the load, integrated as at the input
bconverter_energy 0 converter_energy i = 1e-6 * v(vll) * i(vconverter)
cconverter_energy converter_energy 0 1u
rconverter_energy converter_energy 0 1g
bload_energy 0 load_energy i = 1e-6 * v(vout) * i(vload)
cload_energy load_energy 0 1u
rload_energy load_energy 0 1g
