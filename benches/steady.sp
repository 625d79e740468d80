Yersub steady state at 10 uA into 100 pF

.param iload=10u
.include benches/lib/whole.sp

.control
save v(vin) v(vll) v(vout) i(vsupply) i(vconverter) i(vload)
* The 0.7 ns step cap is a workaround: a longer step across a clock edge lets the PSP Newton iteration
* diverge to NaN, and ngspice then stops with "Timestep too small".
tran 20n 220u 0 0.7n

let input_power = -v(vin) * i(vsupply)
let converter_power = v(vll) * i(vconverter)
let load_power = v(vout) * i(vload)
meas tran vll_v avg v(vll) from=185u to=220u
meas tran vout_v avg v(vout) from=185u to=220u
meas tran vout_pp pp v(vout) from=185u to=220u
meas tran vll_pp pp v(vll) from=185u to=220u
meas tran pin avg input_power from=185u to=220u
meas tran pconverter avg converter_power from=185u to=220u
meas tran pload avg load_power from=185u to=220u

let vout_mvpp = 1000 * vout_pp
let vll_mvpp = 1000 * vll_pp
let input_uw = 1e6 * pin
let converter_pct = 100 * pconverter / pin
let total_pct = 100 * pload / pin
echo "vout_mvpp = $&vout_mvpp"
echo "vll_mvpp = $&vll_mvpp"
echo "input_uw = $&input_uw"
echo "converter_pct = $&converter_pct"
echo "total_pct = $&total_pct"
.endc
.end
