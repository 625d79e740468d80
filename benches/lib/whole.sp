* Whole-circuit testbench: Yersub, its trim logic, the bench reference and clock, and the load domain.
* The deck that includes this sets .param iload.

.include circuits/yersub.sp
.include benches/lib/logic.sp
.include benches/lib/load.sp

* supply, 10 us ramp through the package resistance
vsupply supply 0 PWL(0 0 10u {vdd})
rsupply supply vin 0.5

* bench reference current, rising with VIN
ireference vin iref PWL(0 0 10u 100n)
rreference vin iref 1g
creference iref 0 0.5p

* 32.768 kHz reference clock with 5 ns edges
vclock clock_source 0 PULSE(0 {vdd} 12u 5n 5n 15.254u 30.518u)
rclock clock_source clk_ref 1k
cclock clk_ref 0 20f

* reset released 10 us after the ramp
vreset reset_source 0 PWL(0 0 20u 0 20.005u {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 20f

* regulator trim pins strapped to code 1000
rtrim3 vin reg_trim_3 1k
rtrim2 reg_trim_2 0 1k
rtrim1 reg_trim_1 0 1k
rtrim0 reg_trim_0 0 1k

xdut vin 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0
+ vll vll_reg vout mon osc yersub
xlogic vin 0 clk_ref rst_n osc osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 done osc_trim_logic
xload load 0 load_domain current={iload}

* ammeters: converter output, replica current, load
vconverter vll vll_reg 0
vreplica mon 0 0
vload vout load 0
