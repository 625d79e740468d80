Yersub bias mirror block bench

* supply ramp and reference, 1 GOhm and 1 pF source impedance
Vbias vdd_bias 0 pwl(0 0 10u {vdd})
Iref vdd_bias iref pwl(0 0 10u 100n)
Rref vdd_bias iref 1g
Cref vdd_bias iref 1p

* trim pins through 1 kOhm, counting 0000 to 1111 from 20 us, 2 us a code
Vt0 t0 0 pulse(0 {vdd} 22u 5n 5n 1.995u 4u)
Vt1 t1 0 pulse(0 {vdd} 24u 5n 5n 3.995u 8u)
Vt2 t2 0 pulse(0 {vdd} 28u 5n 5n 7.995u 16u)
Vt3 t3 0 pulse(0 {vdd} 36u 5n 5n 15.995u 32u)
Rt3 t3 osc_trim_3 1k
Rt2 t2 osc_trim_2 1k
Rt1 t1 osc_trim_1 1k
Rt0 t0 osc_trim_0 1k

Xbias vdd_bias 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 vp vn iref_reg yersub_bias

* regulator input, two stacked diodes for a higher compliance voltage than its own
Vireg iref_reg reg 0
XMreg reg reg reg2 0 sg13_lv_nmos w=0.3u l=20u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMreg2 reg2 reg2 0 0 sg13_lv_nmos w=0.3u l=20u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* starving current probes, one copy of each bias diode at the trimmed current
Vpn pn 0 {vdd/2}
XMsn pn vn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Vprobe vdd_probe 0 pwl(0 0 10u {vdd})
Vpp pp 0 {vdd/2}
XMsp pp vp vdd_probe vdd_probe sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.control
save all
tran 10n 52u
meas tran vdd_v avg v(vdd_bias) from=37u to=38u
meas tran ibias avg i(vbias) from=37u to=38u
meas tran ireg avg i(vireg) from=37u to=38u
meas tran vreg avg v(reg) from=37u to=38u
meas tran vn_v avg v(vn) from=37u to=38u
meas tran vp_v avg v(vp) from=37u to=38u
meas tran vr_v avg v(xbias.r) from=37u to=38u
meas tran vm_v avg v(xbias.m) from=37u to=38u
meas tran ip_a avg i(vpp) from=37u to=38u
let bias_uw = -ibias*vdd_v*1e6
let iref_reg_na = ireg*1e9
let istarve_p_na = ip_a*1e9
echo "bias_uw = $&bias_uw"
echo "iref_reg_na = $&iref_reg_na"
echo "vreg_v = $&vreg"
echo "istarve_p_na = $&istarve_p_na"

* trim sweep, last microsecond of each code
let step = 0
let nonmono = 0
let prev = 0
let inow = 0
let istore = vector(16)
while step < 16
  let tstart = 21u + 2u*step
  let tstop = 22u + 2u*step
  meas tran iavg avg i(vpn) from=$&tstart to=$&tstop
  let inow = -iavg*1e9
  let istore[step] = inow
  if step > 0
    if inow <= prev
      let nonmono = nonmono + 1
    end
  end
  let prev = inow
  let step = step + 1
end
print istore
let ratio_0 = istore[0]/istore[8]
let ratio_15 = istore[15]/istore[8]
let istarve_n_na = istore[8]
echo "istarve_n_na = $&istarve_n_na"
echo "trim_ratio_0000 = $&ratio_0"
echo "trim_ratio_1111 = $&ratio_15"
echo "trim_nonmonotonic = $&nonmono"
.endc
.end
