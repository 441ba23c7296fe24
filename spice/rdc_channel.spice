* resistance-to-digital channel: core, excitation buffer and bias

.subckt rdc_channel vdda vssa vcm vhi vlo sen_exc sen_sum osc gsel

xcore vdda vssa vcm vhi vlo sen_sum vexr q qb osc ib_ota ib_cmp gsel rdc_core
xbuf vdda vssa vexr sen_exc sen_exc q qb ib_buf rdc_buf
xbias vdda vssa ib_ota ib_buf ib_cmp rdc_bias

* estimated wire loads
cw_vexr vexr vssa 20f
cw_exc sen_exc vssa 50f
cw_ib_ota ib_ota vssa 20f
cw_ib_buf ib_buf vssa 20f
cw_ib_cmp ib_cmp vssa 20f

.ends rdc_channel
