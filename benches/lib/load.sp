* Load domain of the regulator: its logic current and 100 pF of decoupling

* The current moves from current to later in 1 us from the time change, and on to final in 1 us from the
* time release.
.subckt load_domain vout gnd params: current=10u later=10u change=1 final=0 release=1

* logic current, falling off below 0.1 V as a gate load does, so the node is never driven negative
bload vout gnd i = ({current} + ({later} - {current}) * min(1, max(0, (time - {change}) / 1u))
+ + ({final} - {later}) * min(1, max(0, (time - {release}) / 1u)))
+ * (1 - exp(-max(v(vout, gnd), 0) / 0.02))

* 100 pF of MIM decoupling, twelve units of 75 x 75 um
xdecap1 vout gnd cap_cmim w=75u l=75u
xdecap2 vout gnd cap_cmim w=75u l=75u
xdecap3 vout gnd cap_cmim w=75u l=75u
xdecap4 vout gnd cap_cmim w=75u l=75u
xdecap5 vout gnd cap_cmim w=75u l=75u
xdecap6 vout gnd cap_cmim w=75u l=75u
xdecap7 vout gnd cap_cmim w=75u l=75u
xdecap8 vout gnd cap_cmim w=75u l=75u
xdecap9 vout gnd cap_cmim w=75u l=75u
xdecap10 vout gnd cap_cmim w=75u l=75u
xdecap11 vout gnd cap_cmim w=75u l=75u
xdecap12 vout gnd cap_cmim w=75u l=75u

.ends load_domain
