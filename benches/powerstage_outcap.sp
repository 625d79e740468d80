Power stage capacitors: small-signal capacitance and gate leakage at VIN/2
.param vll={vdd/2}

vout plus_out 0 dc {vll} ac 1
xout plus_out 0 yersub_powerstage_output
vfly plus_fly 0 dc {vll} ac 1
xfly plus_fly 0 yersub_powerstage_flying

.control
save i(vout) i(vfly)
op
let leak_output_na = -i(vout)*1e9
echo "leak_output_na = $&leak_output_na"
ac lin 1 1meg 1meg
let c_output_pf = imag(-i(vout))/(2*pi*1e6)*1e12
let c_flying_pf = imag(-i(vfly))/(2*pi*1e6)*1e12
echo "c_output_pf = $&c_output_pf"
echo "c_flying_pf = $&c_flying_pf"
.endc
.end
