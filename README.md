# Yersub

Yersub is the supply IP for the always-on subthreshold domain of a battery-powered smart-sensor chip on
IHP SG13G2. A 2:1 switched-capacitor converter takes the 1.2 V rail (1.1 to 1.3 V) down to V_LL, near
0.6 V, and a replica-current series regulator makes V_OUT, about 0.38 V at typical, for loads of 0 to
20 uA from 0 to 70 C. The regulator does not hold a fixed voltage. It sets V_OUT so that a monitor
transistor, a replica of the load's logic gate, carries a 10 nA reference, so the load's gates keep the
same on-current at every corner. The design follows "Power Supply Circuits for Ultralow-Power Subthreshold
CMOS Smart Sensor LSIs" (Hirose, Asai and Amemiya), sections II and III.

```
 vin ──┬──────────────┬────────────────────┬──────────────────┐
       │              │                    │                  │
  iref ┴► bias ──vp/vn──► clock ──phi1/phi2──► powerstage ──vll──► regulator ──► vout (load, 100 pF)
        osc_trim[3:0] ▲      │ osc             (2 dividers,       ▲ iref_reg    │ mon (replica source)
                      │      ▼                  8 switches,       │ reg_trim[3:0] (static pins)
                      └── osc_trim logic ◄── clk_ref 32.768 kHz   2 MIM arrays)
```

| block | file | job |
|---|---|---|
| `yersub_bias` | circuits/yersub_bias.sp | 100 nA bench reference into a diode, starving biases for the clock through a 4-bit trim mirror, 20 nA for the regulator |
| `yersub_clock` | circuits/yersub_clock.sp | five-stage current-starved ring, squaring and a non-overlapping two-phase generator |
| `yersub_powerstage` | circuits/yersub_powerstage.sp | two 2:1 series-parallel dividers in antiphase, 127 pF flying MIM arrays over pMOS output capacitors |
| `yersub_regulator` | circuits/yersub_regulator.sp | 800 um pMOS pass device, replica stack, 4-bit reference trim, replica-mirrored standing sink |
| `yersub` | circuits/yersub.sp | top level; ties vsense to vout |
| `osc_trim` | rtl/osc_trim.sv | 4-bit successive approximation of the oscillator bias against clk_ref |

## Results

All figures below come from one CI run (`bash .ci/run` in a fresh clone of commit 6a1980a, `signoff run
signoff/yersub.toml`, signoff 1.6c, 72 minutes on 8 cores), on the schematic with estimated wire loads. No
layout is drawn yet. The corners are tt (1.2 V, 27 C), ss_cold (1.1 V, 0 C) and ff_hot (1.3 V, 70 C).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| V_LL at 10 uA | 0.54 to 0.66 V | 0.592 V | 0.538 V | 0.642 V | met at tt |
| V_OUT at 10 uA | 0.36 to 0.44 V | 0.378 V | 0.466 V | 0.279 V | met at tt |
| converter efficiency at 10 uA | at least 65% | 80.3% | 81.5% | 75.9% | met (schematic, not yet extracted) |
| V_OUT ripple at 10 uA | at most 10 mVpp | 1.39 | 0.80 | 1.63 | met |
| start-up, V_OUT within 5% | at most 300 us | 38.6 us | 122.6 us | 22.7 us | met |
| headroom, V_LL minus V_OUT at 20 uA | at least 0 | 200 mV | 57 mV | 349 mV | met |
| quiescent power | at most 3 uW | 1.60 uW | | | met |
| phase margin at 1 and 20 uA | at least 45 degrees | 76.4 / 78.6 | not measured / 82.7 | 75.2 / 77.2 | open |
| oscillator frequency after trim | 0.92 to 1.08 MHz | not measured | 1.012 MHz | not measured | open |
| replica current after trim | within 6% | 73 to 80% | 99% | 72 to 75% | open |
| logic testbench failures | 0 | 3 of 20 | | | open |
| stretch: converter efficiency | at least 80% | 80.3% | | | met |
| stretch: total efficiency | at least 60% | 49.8% | | | missed |

The project's own rows from the same run: the replica current after a zero-load start-up is 10.17 nA at tt,
and 100 us after a 20 uA to zero release it is 10.14, 9.93 and 11.09 nA at tt, ss_cold and ff_hot, so V_OUT
holds its level. The V_OUT dip after that release is 2.6, 30.4 and 1.9 mV, against 20 mV. The phase margin at
zero load is 77.2 degrees at tt and 77.5 at ff_hot. "Not measured" means the run stopped in ngspice or the
measurement refused its data. Each open row and its reason is in `signoff/pending`.

A whole-circuit run costs about 60 CPU-minutes for each simulated millisecond, because every testbench caps
the time step at 0.7 ns (the record of design failures, doc/, says why).

## Running it

The project needs the machine's `signoff` command, the project's sign-off tool. Only a run whose last
line is SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Python 3 with NumPy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`.

```
make typ     # the whole circuit at typical, 10 uA: V_LL, V_OUT, ripple and efficiency
make test    # pytest on the measurement scripts, then signoff run on signoff/yersub.toml
```

`make typ` runs the `steady` testbench at tt through `signoff sim`. `make test` is what CI runs (see
`.ci/run`), and it ends with signoff's verdict. Everything still open is listed in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit for each block, and the top level |
| rtl/ | the trim logic, its d_cosim wrapper and its self-checking testbench |
| benches/ | whole-circuit testbenches; benches/blocks/ holds the block testbenches |
| scripts/ | measurement scripts, including the command benches for the replica and the loop |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | pytest tests of the measurement scripts |
| doc/ | the design review table and the record of design failures |
