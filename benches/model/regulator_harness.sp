* Bias and regulator on transistors with the load domain, V_LL from the converter's Thevenin equivalent.
* The deck sets .param supply, reg_code, iload, load_later and load_change before it includes this file.

.include benches/lib/whole.sp
.include $SIGNOFF_NETLIST
.include benches/lib/load.sp

* converter: VIN/2 behind 1.25 kOhm, the budget's largest output resistance, with the power stage
* itself on vll and its phases held low, so its output capacitors and switches load vll as drawn
econverter converter 0 vin 0 0.5
rconverter converter vll 1.25k
rphase1 phi1 0 1k
rphase2 phi2 0 1k
xpower vin 0 vll phi1 phi2 yersub_powerstage

* oscillator trim pins at 1000
rosc_trim3 vin osc_trim_3 1k
rosc_trim2 osc_trim_2 0 1k
rosc_trim1 osc_trim_1 0 1k
rosc_trim0 osc_trim_0 0 1k

* bias and regulator on ammeters of their own
vbias_meter vin vin_bias 0
vregulator_meter vin vin_regulator 0
vll_meter vll vll_regulator 0
xbias vin_bias 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 vp vn iref_reg yersub_bias
xregulator vin_regulator 0 vll_regulator vout vout iref_reg reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0 mon yersub_regulator
vreplica mon 0 0
vload_meter vout load 0
xload load 0 load_domain current={iload} later={load_later} change={load_change}

* The flying capacitors float between off switches; a 1 TOhm shunt on every node gives the operating
* point a DC path there.
.option rshunt=1e12

* The load sink can drag vout below ground while the operating point is searched.
* The self-cascoded mirrors' inner nodes sit about 0.1 V below vin; without a guess there the operating
* point of one ss_cold mismatch draw failed in gmin and source stepping.
.nodeset v(vout)=0.4 v(xregulator.pgate)=0.3 v(xregulator.cascode_bias)=0.7
.nodeset v(xregulator.mirror_mid)={vdd-0.1} v(xregulator.output_mid)={vdd-0.1}
.nodeset v(xbias.pg_mid)={vdd-0.1} v(xbias.reg_mid)={vdd-0.1}
* The fast pull-down rests untripped. Without a guess on its nodes the operating point of one ss_cold
* mismatch draw failed.
.nodeset v(xregulator.sense_high)={vdd-0.05} v(xregulator.pull_gate)=0 v(xregulator.enable)={vdd} v(xregulator.limit)=0
