Yersub quiescent power at zero load

.param iload=0
.include benches/lib/whole.sp

.control
save v(vin) v(vout) i(vsupply) i(vreplica)
* The 0.7 ns step cap is a workaround: a longer step across a clock edge lets the PSP Newton iteration
* diverge to NaN, and ngspice then stops with "Timestep too small".
tran 20n 220u 0 0.7n

let input_power = -v(vin) * i(vsupply)
meas tran pin avg input_power from=185u to=220u
meas tran vout_v avg v(vout) from=200u to=220u
meas tran ireplica avg i(vreplica) from=200u to=220u
let power_uw = 1e6 * pin
let replica_na = 1e9 * ireplica
echo "power_uw = $&power_uw"
echo "replica_na = $&replica_na"
.endc
.end
