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

* osc load: the logic's clock gate, enabled, its gated net and the bridge wire
* The kit's standard cells come with the blocks, as in the sign-off netlist.
Xenable enable 0 vdd_load 0 sg13g2_inv_1
Xgate gated osc enable vdd_load 0 sg13g2_lgcp_1
Cgated gated 0 40f
Cw_osc osc 0 15f

* clock and bias charge, 1 V per coulomb
* The scale keeps these integrators from steering the time step; the resistors only give them a DC path.
Bqclk 0 qclk i = -1e-6 * i(vclk)
Cqclk qclk 0 1u
Rqclk qclk 0 1e12
Bqbias 0 qbias i = -1e-6 * i(vbias)
Cqbias qbias 0 1u
Rqbias qbias 0 1e12

.control
save v(osc) v(phi1) v(phi2) v(vdd_clk) v(qclk) v(qbias)
* The 2 ns cap keeps edge times and charge resolved; without it the step crosses whole edges.
tran 20n 55u 0 2n
rusage all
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

* power at 1000 over whole periods, from charge
meas tran qclk_a find v(qclk) at=$&ta8
meas tran qclk_b find v(qclk) at=$&tb8
meas tran qbias_a find v(qbias) at=$&ta8
meas tran qbias_b find v(qbias) at=$&tb8
let clock_uw = vdd_v*(qclk_b-qclk_a)/(tb8-ta8)*1e6
let bias_uw = vdd_v*(qbias_b-qbias_a)/(tb8-ta8)*1e6
echo "clock_uw = $&clock_uw"
echo "bias_uw = $&bias_uw"

* dead time with both phases below vin/2, at each code
let dead = 1
foreach tw 16u 31u 46u
  meas tran tf1 when v(phi1)=$&vh fall=1 td=$tw
  meas tran tr2 when v(phi2)=$&vh rise=1 td=$&tf1
  meas tran tf2 when v(phi2)=$&vh fall=1 td=$tw
  meas tran tr1 when v(phi1)=$&vh rise=1 td=$&tf2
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

* edges, 10 to 90%, one of each direction at each code
let edge = 0
foreach tw 16u 31u 46u
  meas tran e1r trig v(phi1) val=$&v10 rise=1 td=$tw targ v(phi1) val=$&v90 rise=1 td=$tw
  meas tran e1f trig v(phi1) val=$&v90 fall=1 td=$tw targ v(phi1) val=$&v10 fall=1 td=$tw
  meas tran e2r trig v(phi2) val=$&v10 rise=1 td=$tw targ v(phi2) val=$&v90 rise=1 td=$tw
  meas tran e2f trig v(phi2) val=$&v90 fall=1 td=$tw targ v(phi2) val=$&v10 fall=1 td=$tw
  meas tran eor trig v(osc) val=$&v10 rise=1 td=$tw targ v(osc) val=$&v90 rise=1 td=$tw
  meas tran eof trig v(osc) val=$&v90 fall=1 td=$tw targ v(osc) val=$&v10 fall=1 td=$tw
  let edge = max(edge, max(e1r, max(e1f, max(e2r, max(e2f, max(eor, eof))))))
end
let edge_ns = edge*1e9
echo "edge_ns = $&edge_ns"
.endc
.end
