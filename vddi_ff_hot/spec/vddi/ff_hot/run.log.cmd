cd /work/main/vddi_ff_hot/spec/vddi/ff_hot && stdbuf -oL ngspice -b /work/main/vddi_ff_hot/spec/vddi/ff_hot/run.sp
