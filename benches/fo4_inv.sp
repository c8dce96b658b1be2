* sg13g2_inv_1 FO4 chain on its extracted netlist, typ_1p20V_25C
.lib cornerMOSlv.lib mos_tt
.temp 25
.option noinit
.include sg13g2_inv_1.spice

* ---- stages ----------------------------------------------------------------------
* Every inverter on a chain net drives four inverters of its own, so the
* measured stage sees loads that switch as a chain would. The outputs of the
* last rank are left open.
.subckt load4 in vdd vss
X1 o1 in vdd vss sg13g2_inv_1
X2 o2 in vdd vss sg13g2_inv_1
X3 o3 in vdd vss sg13g2_inv_1
X4 o4 in vdd vss sg13g2_inv_1
.ends load4

.subckt side in vdd vss
X1 o in vdd vss sg13g2_inv_1
Xload o vdd vss load4
.ends side

.subckt stage in out vdd vss
X1 out in vdd vss sg13g2_inv_1
Xside1 in vdd vss side
Xside2 in vdd vss side
Xside3 in vdd vss side
.ends stage

* ---- testbench -----------------------------------------------------------------
* Two stages shape the ramp before the measured stage, from a2 to a3.
.param vsupply=1.2
Vdd  vdd 0 {vsupply}
Vin  a0  0 pulse(0 {vsupply} 0.2n 50p 50p 1.5n 4n)
Xs1  a0 a1 vdd 0 stage
Xs2  a1 a2 vdd 0 stage
Xs3  a2 a3 vdd 0 stage
Xs4  a3 a4 vdd 0 stage
Xs5  a4 a5 vdd 0 stage
Xend a5 vdd 0 load4

* ---- run -------------------------------------------------------------------------
.control
set num_threads=1
tran 1p 3.5n
meas tran fall trig v(a2) val=0.6 rise=1 targ v(a3) val=0.6 fall=1
meas tran rise trig v(a2) val=0.6 fall=1 targ v(a3) val=0.6 rise=1
meas tran fall_slew trig v(a3) val=0.96 fall=1 targ v(a3) val=0.24 fall=1
meas tran rise_slew trig v(a3) val=0.24 rise=1 targ v(a3) val=0.96 rise=1
let mean = (rise + fall) / 2
echo fo4 rise=$&rise fall=$&fall mean=$&mean rise_slew=$&rise_slew fall_slew=$&fall_slew
echo bench_end
.endc
.end
