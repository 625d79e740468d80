* osc's load as routed: the clock gate alone on 11 fF of net, then the root buffer of the gated tree
* with the four buffers of its next level on 11 fF. The tree beyond stops with the gate at done. Every
* cell sits on the logic's gated rail.
.subckt osc_load vlogic gnd osc done
cosc osc gnd 11f
xenable enable done vlogic gnd sg13g2_inv_1
xgate gated osc enable vlogic gnd sg13g2_lgcp_1
cgated gated gnd 1f
xroot root gated vlogic gnd sg13g2_buf_1
croot root gnd 11f
xlevel1 level1 root vlogic gnd sg13g2_buf_1
xlevel2 level2 root vlogic gnd sg13g2_buf_1
xlevel3 level3 root vlogic gnd sg13g2_buf_1
xlevel4 level4 root vlogic gnd sg13g2_buf_1
.ends osc_load
