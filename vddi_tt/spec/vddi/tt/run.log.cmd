cd /work/main/vddi_tt/spec/vddi/tt && stdbuf -oL ngspice -b /work/main/vddi_tt/spec/vddi/tt/run.sp
