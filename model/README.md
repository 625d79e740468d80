# Yersub model

The model describes the two 2:1 series-parallel dividers as a switched linear network, following
"Power Supply Circuits for Ultralow-Power Subthreshold CMOS Smart Sensor LSIs" (Hirose, Asai and
Amemiya), section II. Each divider passes through the four states of that paper's Fig. 4: its flying
array in series between vin and vll, all switches off, its flying array across vll, and all switches
off again. The second divider runs in antiphase on the same vll. We solve each state exactly, as a
linear RC network with a constant load current on vll, and find the periodic steady state of the
whole cycle. V_LL, its ripple and the current drawn from vin follow directly, and the slow- and
fast-switching output resistances come out of the same solution as its limits.

The oscillator trim and the regulator's reference trim are modelled as the logic and the trim rule
run them, so the converter runs at the trimmed frequency and the replica error is given before and
after trim over 200 mismatch draws with a fixed seed.

## Running it

```
python3 model/yersub_model.py PARAMS.json [--iload 10e-6]
```

PARAMS.json is the file of the model parameters bench for one corner. The figures are printed as
`model_NAME = VALUE` lines, so that none can be taken for a transistor figure. A missing or garbled
parameter stops the model with a message naming it, and the exit status is 2. The functions
`load_sweep` (0.3 to 30 uA) and `capacitor_sweep` (both arrays scaled together or one at a time)
are there for the sweeps.

tests/cases/model_parameters_tt.json is written by hand for the tests. Its figures are not a
result of the design.

## Equations

A divider's flying array has the voltage v_f (top plate to bottom plate), and its bottom plate the
voltage v_b across C_b. I_LL is the current drawn from vll, which is the load, the regulator's own
draw and the stage's leakage on vll.

| item | equation |
|---|---|
| series state (S1, S2 on) | i1 = (V_IN − v_b − v_f)/R1, i2 = (v_b − V_LL)/R2, C_f dv_f/dt = i1, C_b dv_b/dt = i1 − i2 |
| parallel state (S3, S4 on) | i3 = (v_b + v_f − V_LL)/R3, i4 = v_b/R4, C_f dv_f/dt = −i3, C_b dv_b/dt = −(i3 + i4) |
| vll node | 2·C_out·dV_LL/dt = (current into vll from both dividers) − I_LL |
| dead time (all off) | 2·C_out·dV_LL/dt = −I_LL, flying arrays hold their charge |
| one state of length t | x(t) = exp(A·t)·x(0) on the state extended by a constant, so the load and V_IN enter exactly |
| steady state | x* = Φ·x*, with Φ the product of the four state maps |
| on-time | t_on = 1/(2f) − t_d, with t_d = t_d(code 1000)·f(1000)/f |
| slow-switching limit | R_SSL = 1/(8·C_f·f) for two interleaved 2:1 dividers |
| fast-switching limit | R_FSL = (R1 + R2 + R3 + R4)/(8·f·t_on) |
| ideal switches (all R = 0) | V_LL after sharing = (Q_vll + C_f·V_IN)/(2·C_out + 2·C_f + C_b), then a droop of I_LL·t/(2·C_out + 2·C_f + C_b) |
| convergence, equation (1) | V_2n − V_IN/2 = r^2n·(V_2,0 − V_IN/2), r = (C_f − C_out)/(C_f + C_out), n = ⌈ln 0.01/(2·ln abs(r))⌉ |
| top plates | P_top = 2·C_t·(V_IN − V̄_LL)²·f |
| efficiency | η = V̄_LL·(I_load + I_vll,reg)/(V_IN·Ī_stage + V_IN·q_g·f + P_clock + P_bias + V_IN·I_vin,reg + V_IN·I_leak + P_top) |
| oscillator window | edges = 2·f·T_ref with T_ref = 1/32768 s, a trial bit kept at 62 edges or fewer |
| replica trim law | I(code) = I(0) + Σ bit_b·(I(2^b) − I(0)) |
| mismatch draw | I·exp(ε), ε normal with σ = replica_sigma_rel at the corner's temperature |
| trim | the code whose I(code)·exp(ε) is nearest 10 nA, chosen at 27 C |
| drift | ε(T) = ε(27 C)·300.15 K/(T + 273.15 K) |

The limits check the exact solution. With C_out much larger than C_f and the switches settling well
within a phase, the output resistance tends to R_SSL. With both arrays large, it tends to R_FSL. With
a finite C_out the average V_LL sits above the end-of-phase value, so the output resistance falls
below R_SSL by f·t_on²/(2·C_out + 2·C_f) and rises by f·t_d²/(2·C_out), which the tests check. With
ideal switches, no bottom plates and no load, V_LL is exactly V_IN/2, and the input current is exactly half of I_LL
whenever C_b is zero.

The bottom plates need no term of their own, because C_b is a node of the network. Each cycle, C_b
charges to V_LL and is emptied into gnd. With ideal switches at no load, this costs
2·f·C_f·C_b·V_IN²/(4·C_f + C_b) and lowers V_LL to V_IN·2·C_f/(4·C_f + C_b). The model prints the
bottom plates' share of the stage's input power as the difference from a stage without C_b.

The oscillator window holds the edges of one clk_ref period, so its count is the floor or the ceiling
of 2·f·T_ref depending on the window's phase. A frequency between 62 and 63 edges can therefore keep
or drop its bit. The model reports the likelier code (kept at 62.5 edges or fewer) together with the
lowest and highest codes that any phase allows. A window under 16 edges stops the search, and
`model_osc_done` is then 0.

The trim chooses the code at 27 C and holds it at every temperature given in
`replica_a_by_code_by_temp_c`. The model parameters bench writes there the one-hot table read at 27 C
and 1.2 V on the corner's own process (`replica_trim_vin_v` gives the supply), so the residual at a
corner carries the drift in both temperature and supply, as the trim on the chip does. A threshold offset in weak inversion moves ln(I) by ΔV_T/(n·kT/q), so
a draw's ε scales with 1/T. Without tables at other temperatures, the code is chosen and judged on the
corner's own table, the drift term is left out, and the model says so on stderr. Before trim, the
error is taken at code 1000, the code at which the replica bench reads it.

Several things are not in the model. Each switch is one linear resistance for its phase. The load is
a constant current. The top plates and the switch junctions have no capacitance to gnd, and
off-switch leakage enters only through the leakage parameters. Without a power table, the clock's
power is taken to scale with its frequency and the bias's to stay at its code-1000 value. The noise
figure is copied from the regulator's .noise run. ngspice has no periodic noise analysis and its
devices are silent in transient, so the figure is an estimate.

## Parameters

All values are in SI units. Every key is required unless it is marked optional.

| key | meaning |
|---|---|
| corner, process, netlist | corner name, process, and the netlist the bench simulated |
| vin_v, temp_c | supply and temperature of the corner |
| clock.freq_by_code_hz | oscillator frequency at codes 0 to 15, into the power stage's driver load |
| clock.dead_time_s | least time with phi1 and phi2 both low, at code 1000 |
| clock.power_w | clock block's power from vin at code 1000 |
| clock.power_by_code_w | optional, the clock's power at codes 0 to 15 |
| bias.power_w | bias block's power from vin at code 1000 |
| bias.power_by_code_w | optional, the bias block's power at codes 0 to 15 |
| powerstage.c_fly_f | one divider's flying array (C_f) |
| powerstage.c_out_f | one divider's output array (C_out) |
| powerstage.c_bottom_f | one flying array's bottom plate to gnd (C_b) |
| powerstage.c_top_f | optional, one flying array's top plate to gnd (C_t), charged from V_LL to vin every cycle |
| powerstage.r_on_ohm.s1 to s4 | each switch's on-resistance at the drive it gets in its phase (R1 to R4) |
| powerstage.q_gate_c | charge from vin per cycle for both dividers' drivers and switch gates (q_g) |
| powerstage.leak_a | optional, static current from vin with the clock stopped (I_leak) |
| powerstage.leak_vll_a | optional, static current from vll into the stage, such as the output arrays' gate current |
| regulator.i_vin_a | regulator's current from vin at 10 uA (I_vin,reg) |
| regulator.i_vll_overhead_a | regulator's current from vll beyond the load (I_vll,reg) |
| regulator.replica_a_by_code | replica current at codes 0, 1, 2, 4 and 8 |
| regulator.replica_a_by_code_by_temp_c | optional, the same tables keyed by temperature in C, including 27 |
| regulator.replica_sigma_rel | relative sigma of the replica current at one code (σ) |
| regulator.replica_draws | number of draws behind that sigma |
| regulator.noise_vrms, noise_band_hz | optional, V_OUT noise from .noise and its band |

## Figures

| figure | meaning |
|---|---|
| model_vll_v, model_vll_ripple_mvpp | average V_LL and its peak-to-peak ripple at the load |
| model_converter_pct | converter efficiency as defined above |
| model_r_out_ohm, model_r_ssl_ohm, model_r_fsl_ohm | output resistance from the exact solution, and its two limits |
| model_p_*_uw | the input power by item, and the output power |
| model_osc_code, model_osc_code_lowest, model_osc_code_highest, model_osc_freq_mhz, model_osc_done | oscillator trim result |
| model_dead_time_ns | dead time at the trimmed code |
| model_convergence_cycles | cycles to within 1% of V_IN/2 by equation (1) |
| model_convergence_cycles_exact | the same from the switched network, both dividers, all capacitors from 0 V |
| model_replica_untrimmed_pct, model_replica_untrimmed_sigma_pct | worst and standard deviation of the error at code 1000 over 200 draws |
| model_trim_residual_pct | worst error after trim over 200 draws and every temperature given |
| model_trim_code_lowest, model_trim_code_highest | range of the codes chosen |
| model_trim_drift_included | 1 when tables at other temperatures were given |
| model_vout_noise_estimate_uvrms | the .noise estimate, printed only when it is given |
