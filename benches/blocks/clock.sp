Yersub clock block bench, with the bias mirror making vp and vn

* supplies ramp in 10 us; bias, clock and loads on their own sources
Vbias vdd_bias 0 pwl(0 0 10u {vdd})
Vclk vdd_clk 0 pwl(0 0 10u {vdd})
Vload vdd_load 0 pwl(0 0 10u {vdd})

* reference, 1 GOhm and 1 pF source impedance
Iref vdd_bias iref pwl(0 0 10u 100n)
Rref vdd_bias iref 1g
Cref vdd_bias iref 1p

* trim code 1000 to 25 us, 0000 to 40 us, then 1111
Vt3 t3 0 pwl(0 0 10u {vdd} 25u {vdd} 25.005u 0 40u 0 40.005u {vdd})
Vt2 t2 0 pwl(0 0 40u 0 40.005u {vdd})
Vt1 t1 0 pwl(0 0 40u 0 40.005u {vdd})
Vt0 t0 0 pwl(0 0 40u 0 40.005u {vdd})
Rt3 t3 osc_trim_3 1k
Rt2 t2 osc_trim_2 1k
Rt1 t1 osc_trim_1 1k
Rt0 t0 osc_trim_0 1k
Ct3 osc_trim_3 0 2f
Ct2 osc_trim_2 0 2f
Ct1 osc_trim_1 0 2f
Ct0 osc_trim_0 0 2f

Xbias vdd_bias 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 vp vn iref_reg yersub_bias
Xclock vdd_clk 0 vp vn phi1 phi2 osc yersub_clock

* regulator input
XMreg iref_reg iref_reg 0 0 sg13_lv_nmos w=0.3u l=20u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* phase loads: first driver gate of each divider, and wire
XL1aP o1a phi1 vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XL1aN o1a phi1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XL1bP o1b phi1 vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XL1bN o1b phi1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XL2aP o2a phi2 vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XL2aN o2a phi2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XL2bP o2b phi2 vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XL2bN o2b phi2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Cw_phi1 phi1 0 20f
Cw_phi2 phi2 0 20f
Co1a o1a 0 5f
Co1b o1b 0 5f
Co2a o2a 0 5f
Co2b o2b 0 5f

* osc load: the logic's first clock gate and wire
XLoP oo osc vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XLoN oo osc 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Cw_osc osc 0 15f
Coo oo 0 2f

.control
save v(osc) v(phi1) v(phi2) v(vdd_clk) i(vclk) i(vbias) v(vp) v(vn)
* The 2 ns step cap keeps the PSP Newton iteration from diverging across clock edges.
tran 20n 55u 0 2n
meas tran vdd_v find v(vdd_clk) at=20u
let vh = vdd_v/2
let v10 = vdd_v*0.1
let v90 = vdd_v*0.9

* start-up: first full osc edge
meas tran tstart when v(osc)=$&v90 rise=1
let start_us = tstart*1e6
echo "start_us = $&start_us"

* frequency at 1000, 0000 and 1111
meas tran ta8 when v(osc)=$&vh rise=1 td=15u
meas tran tb8 when v(osc)=$&vh rise=9 td=15u
meas tran ta0 when v(osc)=$&vh rise=1 td=30u
meas tran tb0 when v(osc)=$&vh rise=7 td=30u
meas tran ta15 when v(osc)=$&vh rise=1 td=45u
meas tran tb15 when v(osc)=$&vh rise=9 td=45u
let freq_mhz_8 = 8/(tb8-ta8)/1e6
let freq_mhz_0 = 6/(tb0-ta0)/1e6
let freq_mhz_15 = 8/(tb15-ta15)/1e6
echo "freq_mhz_0 = $&freq_mhz_0"
echo "freq_mhz_8 = $&freq_mhz_8"
echo "freq_mhz_15 = $&freq_mhz_15"

* power at 1000 over whole periods
meas tran iclk avg i(vclk) from=$&ta8 to=$&tb8
meas tran ibias avg i(vbias) from=$&ta8 to=$&tb8
let clock_uw = -iclk*vdd_v*1e6
let bias_uw = -ibias*vdd_v*1e6
echo "clock_uw = $&clock_uw"
echo "bias_uw = $&bias_uw"

* dead times at 10% of vin, at each code
let dead = 1
foreach tw 16u 31u 46u
  meas tran tf1 when v(phi1)=$&v10 fall=1 td=$tw
  meas tran tr2 when v(phi2)=$&v10 rise=1 td=$&tf1
  meas tran tf2 when v(phi2)=$&v10 fall=1 td=$tw
  meas tran tr1 when v(phi1)=$&v10 rise=1 td=$&tf2
  let d12 = (tr2-tf1)*1e9
  let d21 = (tr1-tf2)*1e9
  echo "dead at $tw: $&d12 $&d21"
  if d12 < dead*1e3
    let dead = d12/1e3
  end
  if d21 < dead*1e3
    let dead = d21/1e3
  end
end
let dead_ns = dead*1e3
echo "dead_ns = $&dead_ns"

* Edge times are measured by the whole-circuit osc_trim testbench, on its own post-processing.
.endc
.end
