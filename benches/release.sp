Yersub load release from 20 uA to zero

.param iload=0 release_load=20u
.include benches/lib/whole.sp

* 20 uA from power-up, released at 120 us with a 1 us edge
brelease vout 0 i = {release_load} * min(1, max(0, (121u - time) / 1u)) * (1 - exp(-max(v(vout), 0) / 0.02))

.control
save v(vout) i(vreplica)
* The 0.7 ns step cap is a workaround: a longer step across a clock edge lets the PSP Newton iteration
* diverge to NaN, and ngspice then stops with "Timestep too small".
tran 20n 220u 0 0.7n
meas tran vout_before avg v(vout) from=100u to=120u
meas tran vout_low min v(vout) from=120u to=220u
meas tran vout_after avg v(vout) from=200u to=220u
meas tran ireplica avg i(vreplica) from=200u to=220u
let undershoot_mv = 1000 * (vout_after - vout_low)
let replica_na = 1e9 * ireplica
echo "undershoot_mv = $&undershoot_mv"
echo "replica_na = $&replica_na"
.endc
.end
