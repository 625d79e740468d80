* Bench harness: supply, bench reference, clk_ref, reset and the regulator's trim pins.
* The deck sets .param supply and reg_code before it includes this file.

* Whole-circuit runs cap the time step here. Across an osc edge Newton can diverge in the kit's PSP
* models, and ngspice 45 then stops with 'Timestep too small' at a time fixed by the netlist and the cap.
* scripts/whole_bench.py sets step_cap for each attempt and reruns a stopped run at the next cap of its
* ladder. This value serves a deck run by hand and the model bench.
.param step_cap=0.8n

* supply, 10 us ramp through the package resistance
vsupply supply_source 0 PWL(0 0 10u {supply})
rsupply supply_source vin 0.5

* bench reference current, rising with VIN
ireference vin iref PWL(0 0 10u 100n)
rreference vin iref 1g
creference iref 0 0.5p

* 32.768 kHz reference clock with 5 ns edges
vclock clock_source 0 PULSE(0 {supply} 12u 5n 5n 15.254u 30.518u)
rclock clock_source clk_ref 1k
cclock clk_ref 0 20f

* reset released 10 us after the ramp
vreset reset_source 0 PWL(0 0 20u 0 20.005u {supply})
rreset reset_source rst_n 1k
creset rst_n 0 20f

* regulator trim pins, strapped to reg_code through 1 kOhm
vtrim3 trim3_source 0 {supply * floor(reg_code / 8)}
vtrim2 trim2_source 0 {supply * (floor(reg_code / 4) - 2 * floor(reg_code / 8))}
vtrim1 trim1_source 0 {supply * (floor(reg_code / 2) - 2 * floor(reg_code / 4))}
vtrim0 trim0_source 0 {supply * (reg_code - 2 * floor(reg_code / 2))}
rtrim3 trim3_source reg_trim_3 1k
rtrim2 trim2_source reg_trim_2 1k
rtrim1 trim1_source reg_trim_1 1k
rtrim0 trim0_source reg_trim_0 1k

* Input energy, integrated by the simulator: 1e-6 of the power into 1 uF reads 1 V per joule,
* and a node this small cannot steer the time step. The 1 GOhm leak gives the operating point a DC
* path and loses under a millionth of the energy in a run.
binput_energy 0 input_energy i = -1e-6 * v(supply_source) * i(vsupply)
cinput_energy input_energy 0 1u
rinput_energy input_energy 0 1g
