* ogsp_tgmux2_1 supply energy of a slow A1 rise into 0.3 pF on X, typ_1p20V_25C
.lib cornerMOSlv.lib mos_tt
.temp 25
.option noinit
.include ogsp_tgmux2_1.spice

* ---- testbench -----------------------------------------------------------------
* A1 ramps over 2.5074 ns / 0.6, so 20% to 80% takes the Liberty's slowest
* slew of 2.5074 ns. S is high, so X follows A1 through the transmission gate
* that S opens.
.param vsupply=1.2 tstart=1n ramp={2.5074n / 0.6} cload=0.3p
Vdd  vdd  0  {vsupply}
Va0  a0   0  0
Va1  a1   0  pwl(0 0 {tstart} 0 {tstart + ramp} {vsupply})
Vs   s    0  {vsupply}
Xcell x a0 a1 s vdd 0 ogsp_tgmux2_1
Cload x 0 {cload}

* ---- run -------------------------------------------------------------------------
.control
set num_threads=1
tran 5p 25n 0 5p
meas tran charge integ i(vdd) from=1n to=24n
meas tran current_start find i(vdd) at=1n
meas tran level_start find v(x) at=1n
meas tran level_end find v(x) at=24n
meas tran delay trig v(a1) val=0.6 rise=1 targ v(x) val=0.6 rise=1
let supply = -charge * 1.2
let leakage = -current_start * 1.2 * 23e-9
let load = 0.3e-12 * 1.2 * 1.2
let internal = supply - leakage - load
echo energy supply=$&supply leakage=$&leakage load=$&load internal=$&internal start=$&level_start end=$&level_end delay=$&delay
echo bench_end
.endc
.end
