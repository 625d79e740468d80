"""Regulator loop gain at one load: V_LL from a whole-circuit transient, then .ac of the bias and the regulator.

ngspice has no periodic small-signal analysis, so the loop is opened on a DC V_LL behind the converter's output
capacitance. vsense reaches only gates, so a voltage injected in series between vout and vsense gives the return
ratio alone (the current half of a Middlebrook probe would carry nothing).
"""

from pathlib import Path

import spicerun
import waveform

SETTLE = 60e-6
SPAN = 15e-6

TRANSIENT = """\
* V_LL at the corner and load
.include {header}
.include {netlist}
{cells}
{whole}
.param iload={iload}
.control
save v(vll)
tran 20n {stop} 0 0.7n
meas tran vll_v avg v(vll) from={start} to={stop}
echo "vll_level = $&vll_v"
.endc
.end
"""

SMALL_SIGNAL = """\
* regulator loop gain
.include {header}
.include {netlist}
{load}

vsupply vin 0 {vdd}
ireference vin iref 100n
rreference vin iref 1g
creference iref 0 0.5p
rtrim3 vin reg_trim_3 1k
rtrim2 reg_trim_2 0 1k
rtrim1 reg_trim_1 0 1k
rtrim0 reg_trim_0 0 1k
rosc_trim3 vin osc_trim_3 1k
rosc_trim2 osc_trim_2 0 1k
rosc_trim1 osc_trim_1 0 1k
rosc_trim0 osc_trim_0 0 1k

* V_LL: the converter's level behind its output resistance and the 300 pF of C2 and C4
vconverter converter 0 {vll}
rconverter converter vll 1k
{output_caps}

xbias vin 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 vp vn iref_reg yersub_bias
xregulator vin 0 vll vout vsense iref_reg reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0 mon yersub_regulator
vreplica mon 0 0
vprobe vsense vout dc 0 ac 1
xload vout 0 load_domain current={iload}

.control
ac dec 40 10 100meg
let loop_gain = -v(vout) / v(vsense)
let gain_real = real(loop_gain)
let gain_imag = imag(loop_gain)
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain_real gain_imag
.endc
.end
"""


def main():
    folder = Path(spicerun.environment("dir"))
    common = {"header": spicerun.environment("header"), "netlist": spicerun.environment("netlist"),
              "iload": spicerun.environment("iload"), "vdd": spicerun.environment("vdd")}
    whole = spicerun.project_file("benches/lib/whole.sp")
    printed = spicerun.run(TRANSIENT.format(whole=whole, cells=spicerun.kit_cells(), stop=SETTLE, start=SETTLE - SPAN, **common), "settle", folder)
    if "vll_level" not in printed:
        raise waveform.MeasureError("the transient printed no V_LL")
    caps = "\n".join(f"xoutput{index} vll 0 cap_cmim w=75u l=75u" for index in range(36))
    spicerun.run(SMALL_SIGNAL.format(load=spicerun.project_file("benches/lib/load.sp"), vll=printed["vll_level"],
                                     output_caps=caps, **common), "loop", folder)
    table = waveform.read_table(folder / "loop.txt")
    ugf, margin = waveform.phase_margin(table["frequency"], table["gain_real"], table["gain_imag"])
    print(f"pm_deg = {margin:.4g}")
    print(f"ugf_khz = {ugf / 1e3:.4g}")
    print(f"vll_v = {printed['vll_level']:.4g}")


if __name__ == "__main__":
    main()
