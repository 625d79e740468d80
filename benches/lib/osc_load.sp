* osc's load as routed: the clock gate alone on 11 fF of net, then the root buffer of the gated tree
* with the four buffers of its next level on 11 fF. The tree beyond stops with the gate at done.
.subckt osc_load vin gnd osc done
cosc osc gnd 11f
xenable enable done vin gnd sg13g2_inv_1
xgate gated osc enable vin gnd sg13g2_lgcp_1
cgated gated gnd 1f
xroot root gated vin gnd sg13g2_buf_1
croot root gnd 11f
xlevel1 level1 root vin gnd sg13g2_buf_1
xlevel2 level2 root vin gnd sg13g2_buf_1
xlevel3 level3 root vin gnd sg13g2_buf_1
xlevel4 level4 root vin gnd sg13g2_buf_1
.ends osc_load
