* ogsp_cm2_1 supply energy of a slow PPREV_N rise into 0.3 pF on GP_N, typ_1p20V_25C
.lib cornerMOSlv.lib mos_tt
.temp 25
.option noinit
.include ogsp_cm2_1.spice

* ---- testbench -----------------------------------------------------------------
* PPREV_N ramps over 2.5074 ns / 0.6, so 20% to 80% takes the Liberty's
* slowest slew of 2.5074 ns. P_N is low, so GP_N follows PPREV_N.
.param vsupply=1.2 tstart=1n ramp={2.5074n / 0.6} cload=0.3p
Vdd      vdd      0  {vsupply}
Vg_n     g_n      0  0
Vp_n     p_n      0  0
Vgprev_n gprev_n  0  0
Vpprev_n pprev_n  0  pwl(0 0 {tstart} 0 {tstart + ramp} {vsupply})
Xcell gg_n gp_n g_n p_n gprev_n pprev_n vdd 0 ogsp_cm2_1
Cload gp_n 0 {cload}

* ---- run -------------------------------------------------------------------------
.control
set num_threads=1
tran 5p 25n 0 5p
meas tran charge integ i(vdd) from=1n to=24n
meas tran current_start find i(vdd) at=1n
meas tran level_start find v(gp_n) at=1n
meas tran level_end find v(gp_n) at=24n
meas tran delay trig v(pprev_n) val=0.6 rise=1 targ v(gp_n) val=0.6 rise=1
let supply = -charge * 1.2
let leakage = -current_start * 1.2 * 23e-9
let load = 0.3e-12 * 1.2 * 1.2
let internal = supply - leakage - load
echo energy supply=$&supply leakage=$&leakage load=$&load internal=$&internal start=$&level_start end=$&level_end delay=$&delay
echo bench_end
.endc
.end
