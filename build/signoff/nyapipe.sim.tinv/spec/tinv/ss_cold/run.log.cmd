cd /work/main/build/signoff/nyapipe.sim.tinv/spec/tinv/ss_cold && stdbuf -oL ngspice -b /work/main/build/signoff/nyapipe.sim.tinv/spec/tinv/ss_cold/run.sp
