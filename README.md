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
| `yersub_clock` | circuits/yersub_clock.sp | five-stage current-starved ring, one starved squarer for each of two ring taps, NOR phase drivers whose dead time is the lag between the taps |
| `yersub_powerstage` | circuits/yersub_powerstage.sp | two 2:1 series-parallel dividers in antiphase, 127 pF flying MIM arrays over pMOS output capacitors |
| `yersub_regulator` | circuits/yersub_regulator.sp | 800 um pMOS pass device, replica stack, 4-bit reference trim, replica-mirrored standing sink |
| `yersub` | circuits/yersub.sp | top level; ties vsense to vout |
| `yersub_hold` | circuits/yersub_hold.sp | always-on latches that hold the trim code after done, a set-reset bit, and a two-pMOS header that cuts the logic's rail |
| `osc_trim` | rtl/osc_trim.sv | 4-bit successive approximation of the oscillator bias against clk_ref |

Every block takes vin except the regulator, which takes vll_reg, and the load domain on vout. The trim
logic is meant to run on vlogic, the rail behind the hold block's header. After done the hold block's
set-reset bit closes the latches, and about half a microsecond later it turns the header off, so the
logic's rail falls to where the header's off current carries the logic's leakage. rst_n low clears the
bit, turns the header on and opens the latches, and a new search runs once rst_n rises. rst_n must be low
at power-up. Without clk_ref done never rises, the header stays on and the logic keeps counting osc, so
the IP then draws the logic's searching power as well (9.9 uW at the flow's fast corner, from
`make logic_flow` on the present RTL). The whole-circuit benches run the logic's port cells on vin with no
hold block, because with the block and the rail's decap on transistors ngspice stopped at more step caps
than the ladder holds (see the record of design failures). d_cosim draws no supply current, so steady and
quiescent add the hold block's draw after done from the logic_off bench at the same corner (see below).

The hold testbench (`make block BENCH=hold CORNER=ff_hot`, benches/blocks/hold.sp) runs the block with a
stand-in logic of kit cells on vlogic whose outputs fall with the rail, through a search, done, a 40 ms
hold, an rst_n pulse and a second search. The figures below come from its runs at commit 65b471b (ss_cold
on the same circuit before a comment edit); the draw after done is integrated from 30 to 40 ms after done.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| held code's worst error while the rail is down (mV) | 0.00075 | 0.00016 | 0.022 |
| header drop at an 8 uA search current (mV) | 14.3 | 15.6 | 15.3 |
| latches closed to header off (us) | 0.51 | 0.69 | 0.41 |
| vlogic after done (V) | 0.0035 | 0.051 | 0.0007 |
| header's off draw from vin (nW) | 0.027 | 0.0018 | 0.85 |
| latches, bit and delay from vin (nW) | 0.26 | 0.045 | 3.76 |
| rail back after rst_n low (us) | 0.040 | 0.050 | 0.040 |

The stand-in logic carries 64 sg13g2_decap_8 where the routed logic has 798 sg13g2_decap_8 and 76
sg13g2_decap_4, so the bench's rail falls faster than the chip's, and its search current is a behavioural
8 uA sink, not switching cells.

## Pins of `yersub`

| pin | direction | level or range | connects to |
|---|---|---|---|
| vin | supply | 1.1 to 1.3 V | the 1.2 V rail |
| gnd | ground | 0 V | chip ground |
| iref | input, current | 100 nA sunk into two stacked nMOS diodes, about 0.5 V above gnd | the chip's reference current |
| osc_trim_3 to osc_trim_0 | input | 0 or vin | the code of the osc_trim logic |
| reg_trim_3 to reg_trim_0 | input, static | 0 or vin | fuses or a register, holding the code whose replica current at mon is nearest 10 nA with 1 uA drawn from vout, at 27 C and 1.2 V (a code chosen at 10 uA of load fails replica_current at ff_hot) |
| osc | output | 0 to vin, 1 MHz after trim | the osc_trim logic's clock |
| vll | output | 0.54 to 0.66 V, 0 to 20 uA | the converter's output, tied to vll_reg in metal |
| vll_reg | supply of the regulator | equal to vll | vll |
| vout | output | about 0.38 V at typical, 0 to 20 uA, 100 pF | the subthreshold domain |
| mon | output, current | 10 nA | ground; the replica's source, brought out so a testbench can read its current |

## Results

<!-- results: written by scripts/results_table.py -->
From `bash .ci/run` in a fresh clone of commit b8b8583 with an empty HOME (52 minutes on 8 cores, SIGNOFF PASS for both configurations). Mixed means the power stage extracted from its layout and the other blocks as schematics with estimated wire loads, and no block means a logic simulation or the flow. Each figure is the worst over the corner's loads and mismatch draws.

| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| vout_typical | at least 0.36 and at most 0.44 V | 0.3794 |  |  | mixed | met |
| vll_typical | at least 0.54 and at most 0.66 V | 0.5901 |  |  | mixed | met |
| headroom | at least 0 mV | 196.7 | 55.1 | 346.9 | mixed | met |
| converter_efficiency | at least 65 % | 72.89 | 75.08 | 66.29 | mixed | met |
| vout_ripple | at most 10 mVpp | 1.088 | 0.7448 | 1.059 | mixed | met |
| replica_current | at most 6 % | 1.4 | 4.602 | 5.597 | mixed | met |
| oscillator_frequency | at least 0.92 and at most 1.08 MHz | 0.9864 | 1.009 | 1.015 | mixed | met |
| startup | at most 300 us | 34.65 | 63.33 | 23.38 | mixed | met |
| phase_margin | at least 45 deg | 81.42 | 82.03 | 80.77 | mixed | met |
| quiescent_power | at most 3 uW | 2.383 |  |  | mixed | met |
| converter_efficiency_stretch | at least 80 % | 72.89 |  |  | mixed | stretch, missed or not measured |
| total_efficiency | at least 60 % | 45.03 |  |  | mixed | stretch, missed or not measured |
| model_agreement | at most 3 points | 0.4466 |  |  | mixed | met |
| logic_bench | at most 0 | 0 |  |  | no block | met |
| logic_reset | at most 0 | 0 |  |  | no block | met |
| flow_violations | at most 0 | 0 |  |  | no block | met |
| flow_setup_slack | at least 0 ns | 330.3 |  |  | no block | met |
| flow_hold_slack | at least 0 ns | 0.11 |  |  | no block | met |
| clock_edges | at most 3 ns | 2.059 | 2.279 | 2.052 | mixed | met |
| clock_dead_time | at least 30 ns | 53.5 | 56.1 | 37.87 | mixed | met |
| phase_margin_zero_load | at least 45 deg | 80.15 | 80.67 | 80.27 | mixed | met |
| replica_clearance | at least 15 mV | 189.6 | 51.19 | 341.3 | mixed | met |
| step_dip | at most 40 mV | 38.97 | 35.55 | 39.53 | mixed | met |
| step_overshoot | at most 40 mV | 19.37 | 8.549 | 28.03 | mixed | met |
| startup_clearance | at least 15 mV | 196.7 | 55.1 | 346.9 | mixed | met |
| zero_load_replica | at least 7.5 and at most 12.5 nA | 10.46 |  |  | mixed | met |
| release_replica | at least 7.5 and at most 12.5 nA | 10.11 | 9.751 | 10.67 | mixed | met |
| release_undershoot | at most 20 mV | 1.361 | 0.8702 | 1.515 | mixed | met |
| model_trim_residual | at most 6 % | 1.105 | 2.52 | 5.905 | mixed | met |
| logic_off_power | at most 0.1 uW | 0.0003048 | 9.861e-05 | 0.004441 | mixed | met |
<!-- end of results -->

Every row is met at every corner it names. The whole-circuit runs ended at their ladder's first cap but
one: startup at ff_hot stopped at 153.1 us under 1.0 ns and ended under 1.2 ns. converter_efficiency and
quiescent_power count the hold block's draw after done from the logic_off bench (0.0044 uW at ff_hot),
because the whole-circuit decks do not carry the block. All four planted faults were caught. The
header-on fault's run at ss_cold stopped under 20, 10 and 30 ns and ended under the ladder's 7 ns cap,
which was added after the CI run of commit a784c45, where it stopped at every cap. The design's figures
of that run and of this one are the same to the last digit. The model at tt, on block parameters made in the same run, gives the efficiency
within 0.45 points of the transistors at the model's code. signoff/pending lists every open item with
its reason, and doc/datasheet.md has the same run in a datasheet's form.

Before trim, read at 27 C and 1.2 V on each corner's process, where the trim runs, the replica current at code 1000 was off by 0.2 to 8.6% at tt, 1.0 to 10.6% at ss_cold and
0.3 to 8.7% at ff_hot over the ten draws (untrimmed_error_pct of the replica bench, same run), against
0.4 to 1.4%, 1.7 to 4.6% and 3.1 to 5.6% after trim.

The IP holds 172,531 um² of MIM: the two flying arrays (30 units of 75 by 75 um, 168,750 um²), the
regulator's Miller capacitor (3,329 um²), the bias filters (128 um²) and the hold block's delay capacitor
(324 um²), summed from the circuit files. That is 98.7% of the 174,800 um² that the kit recommends for a
whole chip (rule MIM.gR), so the 100 pF on vout must be built from MOS capacitance on the chip, even though
the testbenches draw it as MIM.

The power stage as drawn covers 516 by 485 um (250,312 um²). Its own configuration,
signoff/yersub_powerstage.toml, passes DRC, LVS and its output resistance row (1065 Ohm at ss_cold on the
extraction, 1030 Ohm on the schematic, from `make layout`). Converter efficiency on the schematic power
stage with the present clock was not run at the three corners, so no side-by-side figure against the
extraction is given yet.

![Power stage layout](doc/powerstage_layout.png)

## Running it

The project needs the machine's `signoff` command, the project's sign-off tool. Only a run whose last
line is SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Magic, Netgen, KLayout, Python 3 with NumPy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and for the
logic's flow OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`.

```
make typ                                   # the whole circuit at typical, 10 uA: V_LL, V_OUT, ripple and efficiency
make test                                  # pytest, then signoff run on every configuration in signoff/
make layout                                # the power stage from its Magic script, its plots, DRC, LVS and extraction
make block BENCH=regulator_step CORNER=ss_cold   # any block testbench at one corner
make crossings                             # the shortest bench of each block at three crossings, into doc/crossings.md
make logic_reset                           # the logic's reset test in Icarus
make logic_flow                            # the stock OpenROAD flow on the logic, in build/flow
make trim                                  # the trim search at tt through d_cosim, the reset test and the flow
make model                                 # block parameters, the model on them and the whole circuit at tt, side by side
make sweeps                                # the model's curves at every corner with transistor points, into doc/sweeps.md
make datasheet                             # doc/datasheet.md and its plots from build/signoff/yersub and the sweeps
```

The model (model/yersub_model.py, explained in model/README.md) solves the four switch states of the two
dividers exactly, adds every loss the power stage, clock, bias and regulator take from vin, and applies
both trim searches. It reads only what the model_parameters bench measures at the same corner, so a slip
in a block moves the model's figures too.

`make test` is what CI runs (see `.ci/run`), and it ends with signoff's verdicts. Everything still open is
listed in `signoff/pending`.

## Benches and CI time

Every whole-circuit deck includes the one harness, benches/lib/whole.sp (supply through 0.5 Ohm, bench
reference, clk_ref, reset and the regulator's trim pins), and benches/lib/chip.sp (Yersub, its logic and
its load). Power is energy that the simulator integrates, never a sampled average of v·i. Each whole-circuit bench
is a command bench, scripts/whole_bench.py, that runs its plain deck at a first step cap and reruns a
stopped run at the next cap of its ladder. Across an osc edge Newton can diverge in the kit's PSP models,
and ngspice then stops with 'Timestep too small' at a time fixed by the netlist and the cap. steady and
quiescent try 0.8, 1.0 and 1.2 ns, and osc_trim and startup try 1.0, 1.2 and 0.8 ns. In the CI run of
commit 6f0863a steady ended at 0.8 ns at tt and ss_cold and at 1.0 ns at ff_hot, osc_trim and startup at
1.0 ns at every corner, and quiescent stopped at 1.0 and 1.2 ns and ended at 0.8 ns. A run that stops at every cap fails. Every bench prints the cap that gave its figures (step_cap_ns)
and the attempts that stopped (stopped_attempts). The replica and loop benches run the bias and the
regulator on transistors, with V_LL from VIN/2 behind 1.25 kOhm and the drawn power stage on vll with its
phases held low, and say so in their output. The replica bench trims at 27 C and 1.2 V, then steps the
load from 1 to 20 uA and releases it. The replica_rest bench runs the same trim and then holds 1 uA for
200 us, and reads the replica current's mean, V_OUT's peak-to-peak and pull_gate's highest level over
the last 100 us. A draw whose fast pull-down idles half on cycles there with a period of about 30 us,
which the step run's 10 us window at 1 uA does not show. Row rest_replica runs it over twenty draws at
ss_cold, at 1.1 and 1.3 V, where the trip stage's rest margin is least.

The model_parameters bench simulates each block alone at every corner and writes the figures the model
reads to model_parameters.json in its run folder. The clock runs twice. Bias, clock and the extracted power
stage at code 1000 give the dead time, the clock and bias power and the stage's gate charge, with V_LL held
at VIN/2. Bias and clock into copies of the stage's first driver inverters, with the phase wires' extracted
capacitance, then step through all 16 codes for the frequency, and code 1000 must agree with the first run
within 1%. The switch resistances come from small probe currents pushed into divider A's plates at each
phase's own gate drive, and the capacitances from .ac currents of probes on the plates. The regulator is
solved at its operating point on the converter's Thevenin equivalent, at 10 uA for its draw and at 1 uA for
the replica current at each one-hot trim code. A corner run has no mismatch, so the replica spread comes
from ten runs at fixed seeds 1 to 10 with the kit's mismatch sections loaded, as a sampled sign-off run
loads them. Its three corners took 348 to 433 CPU-seconds each in the run of commit 60f1d94, with other
simulations on the machine.

The model bench runs the same block simulations at tt and the model on them, then the whole circuit for
100 us with the oscillator code held at the code of the model's own trim search (benches/lib/chip_held.sp,
where the logic's clock gate is closed as after done). With no search to wait for, V_LL has settled well
before the window at 75 to 100 us. `signoff sim signoff/yersub.toml model --corner tt` on commit 9604371
read 72.73% on transistors at code 0111 against 73.23% from the model, 0.51 points, in 19 minutes.

The table gives what the CI run of commit a784c45 took (the run of b8b8583 ran the same decks), with eight runs sharing the machine. The
whole-circuit benches held 2.86 ms of transient in 172 CPU-minutes, about 60 a simulated millisecond
(steady about 78).

| bench | runs | simulated time each | CPU-minutes a run |
|---|---|---|---|
| steady | 3 | 250 us | 19 to 20 |
| startup | 3 | 250 us | 16, and 24 at ff_hot with its stop at 153.1 us under 1.0 ns |
| osc_trim | 3 | 235 us | 10 |
| quiescent | 1 | 250 us | 17 |
| model (block parameters at tt, then 100 us with the code held) | 1 | 100 us | 10 |
| model_parameters (block runs) | 3, and 3 more for the planted fault | none of the whole circuit | 3.5 to 6 |
| replica (bias and regulator, the trim search then the step and release) | 30 | 280 us and 300 us | 1.4 to 1.6 |
| replica_rest (the same trim search, then 200 us at 1 uA) | 40 | 220 us and 200 us | 1.2 to 1.8 |
| logic_off (routed logic on the kit's cells) | 3, and 3 more for the planted fault | 40 us and 5 us | 3.6 to 8 |
| loop (.op and .ac) | 9 | none | under 1 |
| logic_flow (two threads) | 1 | none | about 3 |

Before the run we estimated it at 100 to 110 minutes from the landed run of commit 7f0ee61 (97 minutes),
whose whole-circuit decks are the same, plus about 10 minutes for the logic_off bench, its planted fault
and the gated runs. It took 47 minutes: 37 in signoff's spec check and 9 in its planted faults. The final
run, of commit b8b8583, took 52 minutes (39 in the spec check and 13 in the faults, where the header-on
fault now runs to its end at ss_cold), under the 60 required but over the 30 aimed at. The whole-circuit runs were two to three times cheaper than in the
runs of commits 3ae52fd and a5385b2, which shared the machine with other work, so the 97 minutes of the
landed run are not a property of the decks. Every bench has a `minutes` time-out of at least three times
its run.

## Trim logic

The trim logic, rtl/osc_trim.sv, runs on osc and stops its own clock once done is asserted. The gate is the
kit's integrated clock gate, sg13g2_lgcp_1. The ORFS platform marks that cell dont_use, so synthesis never
infers it and the RTL places it by hand. Icarus and Verilator simulate it from a behavioural model,
rtl/models/sg13g2_lgcp_1.sv, which synthesis does not read. Every register, the reset synchroniser
too, runs on the gated clock, so in the routed netlist osc reaches the clock gate alone, on 11 fF of net.
The whole-circuit benches load osc the same way, with the gate's root buffer and its next level behind it
(benches/lib/osc_load.sp).

Three checks cover the logic. `make logic_bench` is the self-checking testbench, 24 cases around a ring
model whose frequency follows the code. `make logic_reset` is the reset test in Icarus. Every register and
input starts at X, and rst_n is asserted while osc and clk_ref are still X. The clocks then start, two full
searches run (the clocks go back to X during the second reset), and the five outputs are sampled every
50 ns from the first reset on. The test prints unknown_outputs, the count of output bits found at X or Z,
and exits non-zero on any unknown bit, on a missed sample or on a search that does not reach done.

`make logic_flow` runs flow/run_flow.sh, which takes the stock OpenROAD flow (ORFS, found through
`$FLOW_HOME`) through routing on platform ihp-sg13g2 in build/flow on two threads. The flow repairs both
of its corners (CORNERS = slow fast, the platform's 1.08 V, 125 C and 1.32 V, -40 C Liberty) with a
hold margin of 0.1 ns. The constraints in flow/osc_trim.sdc are:

| item | constraint |
|---|---|
| osc | 1.5 MHz, because a trial code can run the ring up to 1.45 times its rate at code 1000, which is about 1.02 MHz at ss_cold; 1 ns setup and 0.05 ns hold uncertainty; 2.5 ns edges, the most the slow Liberty characterises (2.51 ns) |
| clk_ref | 32.768 kHz virtual clock, asynchronous to osc; it only feeds the two synchronisers |
| rst_n | false path; asserted asynchronously and released through its synchroniser |
| derate | 0.95 early and 1.05 late on every delay |

scripts/flow_report.py reads the route log and the finish report (timed on the extracted routing). Its
violations are the sum of the detailed router's DRC count, the antenna count, and the slew, capacitance,
fanout, setup and hold violators. Each slack is the least over the report's paths at either corner. We
do not run the flow's `make lvs`, which fails as installed. The clock-tree buffers are held to
sg13g2_buf_1, the smallest the kit has. The figures below come from `make logic_reset` and
`make logic_flow` on the working tree of commit 17acbc4.

| figure | result | limit |
|---|---|---|
| unknown_outputs (14,908 samples) | 0 | at most 0 |
| violations | 0 | at most 0 |
| setup slack | 330.4 ns (slow corner) | at least 0 |
| hold slack | 0.11 ns (fast corner) | at least 0 |
| power while searching, at 1.5 MHz with the tool's default activity | 6.4 uW slow, 9.6 uW fast | none |
| leakage within that power | 0.50 uW slow (125 C), 0.37 uW fast (-40 C) | none |
| cells, of which registers | 377, 63 | |
| flow wall time | 152 s on three threads | |

The power while searching is well above the 0.8 uW that the power budget gives the logic at 1 MHz. The
design holds 63 registers, not about twenty. After done osc drives only the closed clock gate, so only
leakage remains, and that is over the 0.02 uW of the budget too. d_cosim draws no supply current, so no
bench carries either figure. Both are open items in signoff/pending.

### The logic's rail after done

d_cosim draws no supply current, so the logic's leakage is taken from the routed netlist on the kit's own
cells. `make logic_spice` runs scripts/logic_spice.py on the flow's 6_final.v and 6_final.def and writes
flow/osc_trim_routed.sp, one subcircuit on vlogic and gnd with every instance of the DEF, the physical
cells too, in the pin order of the kit's cell netlist, and each routed net's length at the platform's
0.173 fF/um. It fails if a port reaches anything but a gate, because a junction there would forward-bias
into the collapsed rail. From the flow run of this tree it holds 1415 instances: 351 logic cells (64
sg13g2_dfrbpq_1), 798 sg13g2_decap_8, 76 sg13g2_decap_4, 91 sg13g2_fill_1 and 99 sg13g2_fill_2. Each input
port drives one cell, on a gate only: clk_ref and rst_n an sg13g2_buf_1 each, osc the clock gate.

The logic_off bench (benches/logic_off.sp, run by scripts/logic_off_bench.py) puts that subcircuit behind
the hold block, with vin at the corner's supply through 0.5 Ohm, every input through 1 kOhm and the bias
block's trim inverters on the held code. osc and clk_ref sit low. Its on run powers up from zero with
rst_n low, releases rst_n at 15 us and raises the hold block's done input at 30 us. Its gated run has done
high from the start and takes its operating point with the header off. The figures are read as:

| figure | what it is | window |
|---|---|---|
| logic_on_uw | draw through the header with the rail on, times vin | 20 to 30 us of the on run |
| held_code_error_mv | worst departure of osc_trim_3 to osc_trim_0 from the code at done | 32 to 40 us of the on run |
| logic_off_uw | the hold block's whole draw from vin after done, its header included | 1 to 5 us of the gated run |
| header_off_uw | the part of it that passes the header | same |
| port_current_na | current into the logic's three input ports | same |

The logic_off_power row holds logic_off_uw to 0.1 uW. scripts/logic_off_bench.py also gives
`gated_draw_uw(folder)`, which runs the gated run alone (under a minute) and returns header_off_uw, or
logic_off_uw for a bench that does not carry the hold block. The steady and quiescent benches do not carry
it, so they add logic_off_uw at their own corner to their input power and print it beside their figures. From `signoff sim signoff/yersub.toml logic_off --corner
CORNER --out build/signoff/lo_CORNER` on commit 28b58cc, the three corners side by side (ss_cold's on
run stopped in the power-up ramp under 20 ns and ended under 10 ns):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| logic_on_uw | 0.7393 | 0.0959 | 6.966 |
| logic_off_uw | 0.000305 | 0.0000986 | 0.00444 |
| header_off_uw | 0.0000276 | 0.0000020 | 0.000846 |
| port_current_na | 0.0153 | 0.0041 | 0.123 |
| held_code_error_mv | 0.00075 | 0.00017 | 0.022 |
| latches closed to header off (us) | 0.500 | 0.691 | 0.410 |
| wall minutes | 4.1 | 8.3 | 4.1 |

The planted fault tests/faults/hold_header_on.patch ties the header's gates to gnd, so the rail stays on
after done and logic_off_uw reads the ungated leakage. That is caught at tt and ff_hot, but at ss_cold the
ungated leakage (0.096 uW) is itself under the row's 0.1 uW.

At ss_cold the on run stopped in the power-up ramp at 5.39 us under the ladder's first cap of 20 ns and
ended at 10 ns. A header left on after done (the planted fault tests/faults/hold_header_on.patch, applied with
`patch -p1` to a copy and run at tt) read 0.740 uW and missed the row. At ss_cold the ungated logic leaks
only 0.096 uW, under the row's 0.1 uW, so that corner alone would not catch the fault.

`make trim` on a fresh clone of commit 9604371 took 27 minutes 40 seconds, with other simulations on the
machine. Its trim search in ngspice, the whole osc_trim bench at tt, chose code 0111 for 0.986 MHz (1.99 ns
edges, 53.5 ns dead time, done at 215.4 us), and its reset test and flow gave the figures above.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit for each block, and the top level |
| model/ | the Python model of the converter and both trims, and its equations |
| rtl/ | the trim logic, its d_cosim wrapper, the clock gate's simulation model, its self-checking testbench and its reset test |
| flow/ | the ORFS configuration, constraints and run script of the trim logic |
| benches/ | whole-circuit testbenches; benches/blocks/ holds the block testbenches and benches/model/ the model's block decks |
| scripts/ | measurement scripts, the command benches (replica, loop, model, model_parameters), and the sweeps' and datasheet's generators |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | pytest tests of the measurement scripts |
| layout/ | the Magic script that draws the power stage, and its plot script |
| crossings/ | the configuration of the crossings, run outside CI |
| doc/ | the datasheet, the sweeps' record, the design review table, the record of design failures, the crossings and the layout plots |
