# Yersub datasheet

Written by scripts/datasheet.py (`make datasheet`) from the CI run of commit b8b8583 and the sweeps of make sweeps at commit 3ae52fd. Do not edit it by hand.

Yersub supplies the always-on subthreshold domain of a smart-sensor chip on IHP SG13G2. A 2:1
switched-capacitor converter takes the 1.2 V rail (1.1 to 1.3 V) down to V_LL, near 0.6 V, and a series
regulator makes V_OUT, about 0.38 V at typical, for loads of 0 to 20 uA from 0 to 70 C.

The regulator does not hold a fixed voltage. It sets V_OUT so that a replica of the load's logic gate
carries 10 nA, so the load's gates keep the same on-current at every process corner and temperature. The
oscillator that clocks the converter is trimmed to 1 MHz at power-up by a 4-bit search against a
32.768 kHz reference, and the regulator's reference is trimmed once for each die by a static 4-bit code
chosen at 27 C and 1.2 V.

```
 vin ──┬──────────────┬────────────────────┬──────────────────┐
       │              │                    │                  │
  iref ┴► bias ──vp/vn──► clock ──phi1/phi2──► powerstage ──vll──► regulator ──► vout (load, 100 pF)
        osc_trim[3:0] ▲      │ osc             (2 dividers,       ▲ iref_reg    │ mon (replica source)
                      │      ▼                  8 switches,       │ reg_trim[3:0] (static pins)
                      └── osc_trim logic ◄── clk_ref 32.768 kHz   2 MIM arrays)
```

After power-up the oscillator starts at code 1000, the converter brings V_LL to half the supply within
a few tens of microseconds, and the regulator's pass gate starts low, so V_OUT follows V_LL until the
replica current pulls the gate up. The oscillator search ends about 190 us after reset is released, and
its logic then stops its own clock.

The trim logic runs from its own rail, vlogic, behind a header in the hold block. Once done rises, an
always-on set-reset bit closes four latches on the code and about half a microsecond later turns the
header off, so after the search the logic draws only the header's off current (row logic_off_power).
rst_n low opens the header again and starts a new search. Without clk_ref, done never rises and the logic
stays clocked on its rail. It then draws its searching power on top of the figures below, 9.9 uW at
the flow's fast corner by its power report (`make logic_flow`).

The IP holds 172,531 um² of MIM, 98.7% of the 174,800 um² that the kit recommends for a whole chip (rule
MIM.gR), so the 100 pF on vout must be built from MOS capacitance on the chip.

## Pins

| pin | direction | level or range | connects to |
|---|---|---|---|
| vin | supply | 1.1 to 1.3 V | the 1.2 V rail |
| gnd | ground | 0 V | chip ground |
| iref | input, current | 100 nA sunk into two stacked nMOS diodes, about 0.5 V above gnd | the chip's reference current |
| osc_trim_3 to osc_trim_0 | input | 0 or vin | the code of the osc_trim logic |
| reg_trim_3 to reg_trim_0 | input, static | 0 or vin | fuses or a register, code chosen at 27 C and 1.2 V |
| osc | output | 0 to vin, 1 MHz after trim | the osc_trim logic's clock |
| vll | output | 0.54 to 0.66 V, 0 to 20 uA | the converter's output, tied to vll_reg in metal |
| vll_reg | supply of the regulator | equal to vll | vll |
| vout | output | about 0.38 V at typical, 0 to 20 uA, 100 pF | the subthreshold domain |
| mon | output, current | 10 nA | ground; the replica's source, brought out so a testbench can read its current |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| supply vin | 1.1 | 1.2 | 1.3 | V |
| temperature | 0 | 27 | 70 | C |
| load current from vout | 0 | | 20 | uA |
| load capacitance on vout | | 100 | | pF |
| reference current into iref | | 100 | | nA |
| clk_ref during the oscillator trim | | 32.768 | | kHz |

## Electrical characteristics

Figures from the CI run of commit b8b8583, simulated at tt (1.2 V, 27 C), ss_cold (1.1 V, 0 C) and ff_hot (1.3 V, 70 C). Min and max are taken over the three corners, their loads and mismatch draws, and typ is the tt figure (for a row over mismatch draws, the draw at tt nearest the limit). A row with figures at fewer corners than it names lost a run, and signoff/pending says why.

| parameter | row | min | typ | max | unit | limit | simulated on | status |
|---|---|---|---|---|---|---|---|---|
| V_OUT at 10 uA, whole circuit on transistors | vout_typical | 0.3794 | 0.3794 | 0.3794 | V | at least 0.36 and at most 0.44 V | transistors (extracted power stage, schematic bias, clock and regulator) | met |
| V_LL at 10 uA, whole circuit on transistors | vll_typical | 0.5901 | 0.5901 | 0.5901 | V | at least 0.54 and at most 0.66 V | transistors (extracted power stage, schematic bias, clock and regulator) | met |
| least V_LL minus V_OUT at 20 uA in steady state, whole circuit on transistors | headroom | 55.1 | 196.7 | 346.9 | mV | at least 0 mV | transistors (extracted power stage, schematic bias, clock and regulator) | met |
| VIN to V_LL with clock and bias power at 10 uA, on the extracted power stage | converter_efficiency | 66.29 | 72.89 | 75.08 | % | at least 65 % | transistors (extracted power stage, schematic bias, clock and regulator) | met |
| V_OUT ripple at 10 uA into 100 pF, transistors | vout_ripple | 0.7448 | 1.088 | 1.088 | mVpp | at most 10 mVpp | transistors (extracted power stage, schematic bias, clock and regulator) | met |
| worst replica current error from 10 nA after trim, at 1 and 20 uA, over mismatch at every corner, transistors | replica_current | 0.3537 | 1.4 | 5.597 | % | at most 6 % | transistors (bias and regulator, V_LL from the converter's Thevenin equivalent) | met |
| after the 4-bit trim search, transistors with the logic | oscillator_frequency | 0.9864 | 0.9864 | 1.015 | MHz | at least 0.92 and at most 1.08 MHz | transistors (extracted power stage, schematic bias, clock and regulator) | met |
| V_OUT within 5% of final after a 10 us VIN ramp at 20 uA, transistors | startup | 23.38 | 34.65 | 63.33 | us | at most 300 us | transistors (extracted power stage, schematic bias, clock and regulator) | met |
| regulator loop at 1 and 20 uA into 100 pF, transistors | phase_margin | 80.77 | 81.42 | 85.39 | deg | at least 45 deg | transistors (bias and regulator, V_LL from the converter's Thevenin equivalent) | met |
| zero load, transistors | quiescent_power | 2.383 | 2.383 | 2.383 | uW | at most 3 uW | transistors (extracted power stage, schematic bias, clock and regulator) | met |
| converter_efficiency_stretch | converter_efficiency_stretch | 72.89 | 72.89 | 72.89 | % | at least 80 % | transistors (extracted power stage, schematic bias, clock and regulator) | stretch, missed |
| total_efficiency | total_efficiency | 45.03 | 45.03 | 45.03 | % | at least 60 % | transistors (extracted power stage, schematic bias, clock and regulator) | stretch, missed |
| converter efficiency at 10 uA, model against transistors | model_agreement | 0.4466 | 0.4466 | 0.4466 | points | at most 3 points | model against transistors | met |
| logic_bench | logic_bench | 0 | 0 | 0 |  | at most 0 | RTL (Icarus) | met |
| logic_reset | logic_reset | 0 | 0 | 0 |  | at most 0 | RTL (Icarus) | met |
| flow_violations | flow_violations | 0 | 0 | 0 |  | at most 0 | routed netlist | met |
| flow_setup_slack | flow_setup_slack | 330.3 | 330.3 | 330.3 | ns | at least 0 ns | routed netlist | met |
| flow_hold_slack | flow_hold_slack | 0.11 | 0.11 | 0.11 | ns | at least 0 ns | routed netlist | met |
| slowest edge of phi1, phi2 and osc into their real loads | clock_edges | 2.052 | 2.059 | 2.279 | ns | at most 3 ns | transistors (extracted power stage, schematic bias, clock and regulator) | met |
| least time with phi1 and phi2 both low | clock_dead_time | 37.87 | 53.5 | 56.1 | ns | at least 30 ns | transistors (extracted power stage, schematic bias, clock and regulator) | met |
| regulator loop at zero load into 100 pF, with only the standing sink | phase_margin_zero_load | 80.15 | 80.15 | 80.67 | deg | at least 45 deg | transistors (bias and regulator, V_LL from the converter's Thevenin equivalent) | met |
| least V_LL minus V_OUT at 20 uA after trim, for every mismatch draw of the replica bench | replica_clearance | 51.19 | 189.6 | 350.6 | mV | at least 15 mV | transistors (bias and regulator, V_LL from the converter's Thevenin equivalent) | met |
| V_OUT dip of a 1 to 20 uA load step with a 1 us edge, after trim, for every mismatch draw | step_dip | 15.58 | 38.97 | 39.53 | mV | at most 40 mV | transistors (bias and regulator, V_LL from the converter's Thevenin equivalent) | met |
| V_OUT's highest point after a 1 to 20 uA load step with a 1 us edge, above its settled level at 20 uA, after trim, for every mismatch draw | step_overshoot | -0.003258 | 19.37 | 28.03 | mV | at most 40 mV | transistors (bias and regulator, V_LL from the converter's Thevenin equivalent) | met |
| V_OUT above its final value after a 20 uA to zero release, after trim, for every mismatch draw | release_overshoot | 58.98 | 82.53 | 93.42 | mV | none | transistors (bias and regulator, V_LL from the converter's Thevenin equivalent) | no row judges it |
| replica current 100 us after a 20 uA to zero release, after trim, for every mismatch draw, so V_OUT recovers and does not wind up | release_replica | 9.751 | 10.11 | 10.67 | nA | at least 7.5 and at most 12.5 nA | transistors (bias and regulator, V_LL from the converter's Thevenin equivalent) | met |
| V_OUT below its final value after a 20 uA to zero release, after trim, for every mismatch draw | release_undershoot | 0.3304 | 1.361 | 1.515 | mV | at most 20 mV | transistors (bias and regulator, V_LL from the converter's Thevenin equivalent) | met |
| draw from vin after done of the hold block, its header and the routed logic's kit cells behind it | logic_off_power | 9.861e-05 | 0.0003048 | 0.004441 | uW | at most 0.1 uW | transistors (routed logic as the kit's cells, hold block) | met |

## Curves

### Efficiency against load current

![Efficiency against load current](sweeps/efficiency.png)

Model at each corner on block parameters made by the model_parameters bench, make sweeps at commit 3ae52fd; crosses are the whole circuit on transistors at tt from the CI run of commit 3ae52fd (steady at 10 uA, start-up at 20 uA before its release). No bench runs the whole circuit at 1 uA.

### V_OUT and the replica current against temperature

![V_OUT and the replica current against temperature](sweeps/temperature.png)

Bias and regulator on transistors (replica bench, V_LL from the converter's Thevenin equivalent), trim code chosen at 27 C and held, make sweeps at commit 3ae52fd.

### Start-up at 20 uA

![Start-up at 20 uA](datasheet/startup.png)

Transistors, the CI run of commit b8b8583, at tt, ss_cold, ff_hot (a run that stopped has no curve).

### Loop gain and phase at 1 and 20 uA

![Loop gain and phase at 1 and 20 uA](datasheet/loop.png)

Transistors (bias and regulator, V_LL from the converter's Thevenin equivalent), the CI run of commit b8b8583: tt, 1 uA; tt, 20 uA; ss_cold, 1 uA; ss_cold, 20 uA; ff_hot, 1 uA; ff_hot, 20 uA.

### Trim residual over mismatch draws

![Trim residual over mismatch draws](datasheet/trim.png)

Model over 200 draws from make sweeps at commit 3ae52fd, and the ten transistor draws of the CI run of commit b8b8583.

### Ripple against capacitor size

![Ripple against capacitor size](sweeps/ripple.png)

Model at each corner with the flying and output arrays scaled together, make sweeps at commit 3ae52fd; the cross is the steady bench on transistors at tt with the arrays as drawn, from the CI run of commit 3ae52fd.

### Power stage layout

![Power stage layout](powerstage_layout.png)

The drawn power stage, from layout/yersub_powerstage.tcl (`make layout`), 516 by 485 um.
