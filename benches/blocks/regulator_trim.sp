Regulator reference trim, every code at one load
.param iload=10u
.param code=8
.include ../../circuits/yersub_regulator.sp

* supply, converter output behind its 1 kOhm, and the bias mirror's 20 nA with its output impedance
Vsupply supply 0 {vdd}
Vpin supply vin 0
Vconverter source 0 {vdd/2}
Rconverter source vll 1k
Cll vll 0 300p
Iref supply iref_reg 20n
Rref supply iref_reg 1G
Cref supply iref_reg 0.5p

* trim code, static pins behind 10 kOhm
Vt3 t3 0 {vdd*floor(code/8)}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt0 t0 0 {vdd*(code-2*floor(code/2))}
Rt3 t3 reg_trim_3 10k
Rt2 t2 reg_trim_2 10k
Rt1 t1 reg_trim_1 10k
Rt0 t0 reg_trim_0 10k

* load
Iload vout 0 {iload}
Cload vout 0 100p
Vsense vsense vout 0
Vmon mon 0 0

Xdut vin 0 vll vout vsense iref_reg reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0 mon yersub_regulator

* starting guess for the operating point, because the ideal load sink can pull vout below ground while it is searched
.nodeset v(vout)=0.4 v(xdut.pgate)=0.3 v(xdut.cascode_bias)=0.7

.control
save i(vmon)
let irep = vector(16)
let worst = 100
let best = -100
let previous = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $k
  reset
  tran 0.2u 250u
  meas tran irep_a avg i(vmon) from=230u to=250u
  let value = irep_a*1e9
  let irep[$k] = value
  echo "irep_na_code$k = $&value"
  if previous > 0
    let step = 100*(value/previous - 1)
    if step < worst
      let worst = step
    end
    if step > best
      let best = step
    end
  end
  let previous = value
end
let untrimmed_na = irep[8]
let span_low = irep[0]/irep[8]
let span_high = irep[15]/irep[8]
echo "untrimmed_na = $&untrimmed_na"
echo "step_min_pct = $&worst"
echo "step_max_pct = $&best"
echo "span_low = $&span_low"
echo "span_high = $&span_high"
.endc
.end
