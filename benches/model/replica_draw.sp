Replica current at code 1000 and light load, one mismatch draw

.include $SIGNOFF_HEADER
.param supply={vdd} reg_code=8
.param iload=1u load_later={iload} load_change=1
.csparam supply={supply}

.include benches/model/regulator_harness.sp

.control
let reference = 100n
alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
alter @ireference[pwl] = [ 0 $&reference 1 $&reference ]
op
let value = i(vreplica)
echo "replica_a = $&value"
let value = i(vload_meter)
echo "load_a = $&value"
.endc
.end
