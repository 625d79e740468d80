Yersub quiescent power at zero load

.param iload=0
.include benches/lib/whole.sp

.control
save v(vin) v(vout) i(vsupply) i(vreplica)
tran 20n 250u

let input_power = -v(vin) * i(vsupply)
meas tran pin avg input_power from=200u to=250u
meas tran vout_v avg v(vout) from=230u to=250u
meas tran ireplica avg i(vreplica) from=230u to=250u
let power_uw = 1e6 * pin
let replica_na = 1e9 * ireplica
echo "power_uw = $&power_uw"
echo "replica_na = $&replica_na"
.endc
.end
