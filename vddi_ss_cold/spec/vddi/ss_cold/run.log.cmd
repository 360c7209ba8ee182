cd /work/main/vddi_ss_cold/spec/vddi/ss_cold && stdbuf -oL ngspice -b /work/main/vddi_ss_cold/spec/vddi/ss_cold/run.sp
