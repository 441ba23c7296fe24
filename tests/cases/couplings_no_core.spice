* the op-amp alone, with no core subcircuit
.subckt rdc_ota vdda vssa inp inn out ib
C0 inn vssa 100f
.ends rdc_ota
