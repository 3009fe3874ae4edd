* gt_ckbuf_4 rise/fall balance bench (IHP SG13G2, typ: mos_tt, 1.2 V, 25 C)
* Input slew 0.0966 ns (20-80 %), load 0.0648 pF, delays at 50 %, transitions 20-80 %.
*
* Run (from the repo root; ngspice needs the kit's .spiceinit in its working dir):
*   mkdir -p build/bench && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/bench/ \
*   && cd build/bench && PDK=ihp-sg13g2 ngspice -b ../../tests/cases/ckbuf_balance.spice
* Sweep of the P/N width ratio: tests/cases/ckbuf_balance_sweep.py (overrides the .param line).
*
* The subckt below mirrors cells/gt_ckbuf_4/gt_ckbuf_4.sch (same topology and, at the
* default .param values, the same sizes) with X instances: the LVS netlist's M devices are
* not simulatable, since sg13_lv_nmos/pmos are subckts in the kit models (ngspice:
* "could not find a valid modelname"). w is the total width over ng fingers.

.param wn1=0.60u wp1=1.20u wn2=2.40u wp2=4.80u
.param vdd=1.2 cload=0.0648p tslew=0.0966n
.param tramp='tslew/0.6'
.temp 25
.lib cornerMOSlv.lib mos_tt

.subckt gt_ckbuf_4_sim A X VDD VSS
XMP0 net1 A VDD VDD sg13_lv_pmos w={wp1} l=0.13u ng=1 m=1
XMN0 net1 A VSS VSS sg13_lv_nmos w={wn1} l=0.13u ng=1 m=1
XMP1 X net1 VDD VDD sg13_lv_pmos w={wp2} l=0.13u ng=4 m=1
XMN1 X net1 VSS VSS sg13_lv_nmos w={wn2} l=0.13u ng=4 m=1
.ends

VDD vdd 0 {vdd}
VA a 0 pulse(0 {vdd} 0.5n {tramp} {tramp} 2n 5n)
XDUT a x vdd 0 gt_ckbuf_4_sim
CL x 0 {cload}

.tran 1p 5n
.control
run
meas tran tplh trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
meas tran tphl trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
meas tran trise trig v(x) val=0.24 rise=1 targ v(x) val=0.96 rise=1
meas tran tfall trig v(x) val=0.96 fall=1 targ v(x) val=0.24 fall=1
meas tran tsin trig v(a) val=0.24 rise=1 targ v(a) val=0.96 rise=1
echo "RESULT tplh=$&tplh tphl=$&tphl trise=$&trise tfall=$&tfall tslew_in=$&tsin"
.endc
.end
