* ogsp_cm2_1 leakage over its 16 input states, typ_1p20V_25C
.lib cornerMOSlv.lib mos_tt
.temp 25
.option noinit
.include ogsp_cm2_1.spice

* ---- testbench -----------------------------------------------------------------
Vdd      vdd      0  1.2
Vg_n     g_n      0  0
Vp_n     p_n      0  0
Vgprev_n gprev_n  0  0
Vpprev_n pprev_n  0  0
Xcell gg_n gp_n g_n p_n gprev_n pprev_n vdd 0 ogsp_cm2_1

* ---- states ----------------------------------------------------------------------
* Each state is a 4-bit count, G_N the most significant bit.
.control
set num_threads=1
let vdd = 1.2
let state = 0
while state < 16
  let g = floor(state / 8)
  let p = floor(state / 4) - 2 * floor(state / 8)
  let gprev = floor(state / 2) - 2 * floor(state / 4)
  let pprev = state - 2 * floor(state / 2)
  alter vg_n dc = $&g * 1.2
  alter vp_n dc = $&p * 1.2
  alter vgprev_n dc = $&gprev * 1.2
  alter vpprev_n dc = $&pprev * 1.2
  op
  let power = -i(vdd) * vdd
  let gg = v(gg_n)
  let gp = v(gp_n)
  echo leakage G_N=$&g P_N=$&p GPREV_N=$&gprev PPREV_N=$&pprev power=$&power GG_N=$&gg GP_N=$&gp
  destroy all
  let state = state + 1
end
echo bench_end
.endc
.end
