Waveforms on the ngspice time grid for the measurement tests
* Regenerate with: ngspice -b ngspice_waveforms.sp && gzip -9n ngspice_waveforms.txt
* The clock edges are late by 2 ps * sin(2*pi*50MHz*t), the load steps from 1 mA to 3 mA
* at 22.5 ns, and lock rises at 10 ns, drops at 30 ns and rises again at 32 ns.
Vsupply vdd 0 1.8
Iload vdd 0 PWL(0 1m 22.45n 1m 22.55n 3m 45n 3m)
Bclock clock 0 V = 0.9 + 0.9*sin(2*pi*800e6*(time - 2e-12*sin(2*pi*50e6*time)))
Rclock clock 0 1k
Vlock lock 0 PWL(0 0 9.95n 0 10.05n 1.8 29.95n 1.8 30.05n 0 31.95n 0 32.05n 1.8 45n 1.8)
Rlock lock 0 1k
.options method=trap
.tran 25p 45n 0 25p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata ngspice_waveforms.txt v(clock) v(lock) i(vsupply)
.endc
.end
