* Yersub power stage: two 2:1 series-parallel dividers in antiphase

* 15 MIM units of 75 x 75 um, 127 pF at typical (139 pF at ss_cold, 114 pF at
* ff_hot). Both flying arrays together hold 168,750 um2 of MIM, under the
* 174,800 um2 that rule MIM.gR recommends for a whole chip.
.subckt yersub_powerstage_flying plus minus
XC1 plus minus cap_cmim w=75u l=75u
XC2 plus minus cap_cmim w=75u l=75u
XC3 plus minus cap_cmim w=75u l=75u
XC4 plus minus cap_cmim w=75u l=75u
XC5 plus minus cap_cmim w=75u l=75u
XC6 plus minus cap_cmim w=75u l=75u
XC7 plus minus cap_cmim w=75u l=75u
XC8 plus minus cap_cmim w=75u l=75u
XC9 plus minus cap_cmim w=75u l=75u
XC10 plus minus cap_cmim w=75u l=75u
XC11 plus minus cap_cmim w=75u l=75u
XC12 plus minus cap_cmim w=75u l=75u
XC13 plus minus cap_cmim w=75u l=75u
XC14 plus minus cap_cmim w=75u l=75u
XC15 plus minus cap_cmim w=75u l=75u
.ends yersub_powerstage_flying

* pMOS capacitors in depletion under the flying array, gate on vll, source,
* drain and n-well on gnd. At VIN/2 the 16 devices hold 193 pF at ss_cold,
* 215 pF at tt and 255 pF at ff_hot, so the output capacitor stays above the
* flying array at every corner. An lv nMOS in inversion would leak about 200
* times more gate current. Gates of 38 um keep every point within 20 um of
* the n-well ring (LU.a).
.subckt yersub_powerstage_output plus minus
XM1 minus plus minus minus sg13_lv_pmos w=80u l=38u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM2 minus plus minus minus sg13_lv_pmos w=80u l=38u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM3 minus plus minus minus sg13_lv_pmos w=80u l=38u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM4 minus plus minus minus sg13_lv_pmos w=80u l=38u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM5 minus plus minus minus sg13_lv_pmos w=80u l=38u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM6 minus plus minus minus sg13_lv_pmos w=80u l=38u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM7 minus plus minus minus sg13_lv_pmos w=80u l=38u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM8 minus plus minus minus sg13_lv_pmos w=80u l=38u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM9 minus plus minus minus sg13_lv_pmos w=80u l=38u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM10 minus plus minus minus sg13_lv_pmos w=80u l=38u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM11 minus plus minus minus sg13_lv_pmos w=80u l=38u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM12 minus plus minus minus sg13_lv_pmos w=80u l=38u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM13 minus plus minus minus sg13_lv_pmos w=80u l=38u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM14 minus plus minus minus sg13_lv_pmos w=80u l=38u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM15 minus plus minus minus sg13_lv_pmos w=80u l=38u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XM16 minus plus minus minus sg13_lv_pmos w=80u l=38u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
.ends yersub_powerstage_output

* One divider. The flying capacitor sits in series with the output capacitor
* while series is high and across it while parallel is high.
.subckt yersub_powerstage_divider vin gnd vll series parallel

* drivers
* The first inverter on each phase pin is the whole load the clock block sees.
* The second one gives edges under 1 ns on the 28u of S3 and S4 at ss_cold.
XMN1 series_n series gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 series_n series vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 series_p series_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 series_p series_n vin vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3 parallel_n parallel gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP3 parallel_n parallel vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4 parallel_p parallel_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 parallel_p parallel_n vin vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* switches
* S2 and S3 see only about VIN/2 of gate drive, with body effect, and set the
* output resistance at ss_cold (24u gives about 1 kOhm at 20 uA there). S1 and
* S4 get the full supply, so their widths follow the square root of their
* on-resistance per um against S2, which keeps the total switch width least.
XS1 top series_n vin vin sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XS2 vll series_p bottom gnd sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XS3 vll parallel_p top gnd sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XS4 bottom parallel_p gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* flying and output capacitors
* The flying array keeps its Metal5 plate on bottom, which swings by V_LL.
XCF top bottom yersub_powerstage_flying
XCO vll gnd yersub_powerstage_output
.ends yersub_powerstage_divider

.subckt yersub_powerstage vin gnd vll phi1 phi2
XA vin gnd vll phi1 phi2 yersub_powerstage_divider
XB vin gnd vll phi2 phi1 yersub_powerstage_divider
.ends yersub_powerstage
