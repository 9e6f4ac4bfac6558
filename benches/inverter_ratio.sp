* Inverter Wp/Wn balance bench: sg13_lv_nmos/pmos, mos_tt, 1.2 V, 25 C, L=0.13u.
* Run from a folder holding the IHP .spiceinit (loads the PSP OSDI models and
* puts the model folder on sourcepath, so the bare .lib name below resolves).
* inverter_ratio.py rewrites the .param line for each point of its sweep.

.param wn=0.74u wp=1.48u
.param lg=0.13u vdd=1.2
.temp 25
.lib cornerMOSlv.lib mos_tt

* k scales both widths: k=4 is the FO4 load of a k=1 inverter.
.subckt inv a y vdd vss k=1
Xp y a vdd vdd sg13_lv_pmos w={k*wp} l={lg} ng=1
Xn y a vss vss sg13_lv_nmos w={k*wn} l={lg} ng=1
.ends

Vdd vdd 0 {vdd}

* Input edge: ideal 50 ps ramp -> k=1/4 inverter -> k=1 shaper -> 'in'. Every
* stage drives FO4, so the DUT sees the edge of a real FO4 chain and its slew
* tracks wp (no hand-picked PWL slew).
Vsrc src 0 PWL(0 0 100p 0 150p {vdd} 1.1n {vdd} 1.15n 0 2.2n 0)
Xpre src a   vdd 0 inv k=0.25
Xshp a   in  vdd 0 inv
Xd1  in  d1  vdd 0 inv
Xd2  in  d2  vdd 0 inv
Xd3  in  d3  vdd 0 inv

* Device under test, FO4 load: four copies of itself.
Xdut in  out vdd 0 inv
Xl1  out o1  vdd 0 inv
Xl2  out o2  vdd 0 inv
Xl3  out o3  vdd 0 inv
Xl4  out o4  vdd 0 inv

* The dummies and loads get their own FO4 load: left unloaded, their outputs
* swing so fast that Cgd (Miller) kicks visible kinks into 'in' and 'out'
* and biases tpHL vs tpLH by ~6 ps.
Xd1l d1 d1x vdd 0 inv k=4
Xd2l d2 d2x vdd 0 inv k=4
Xd3l d3 d3x vdd 0 inv k=4
Xl1l o1 o1x vdd 0 inv k=4
Xl2l o2 o2x vdd 0 inv k=4
Xl3l o3 o3x vdd 0 inv k=4
Xl4l o4 o4x vdd 0 inv k=4

.tran 0.5p 2.2n

* 'in' follows src (two inversions): rises at ~100 ps, falls at ~1.1 ns.
.measure tran tplh trig v(in)  val={vdd/2} fall=1 targ v(out) val={vdd/2} rise=1
.measure tran tphl trig v(in)  val={vdd/2} rise=1 targ v(out) val={vdd/2} fall=1
* 10-90 % transitions of the output and of the input edge actually applied.
.measure tran trise trig v(out) val={0.1*vdd} rise=1 targ v(out) val={0.9*vdd} rise=1
.measure tran tfall trig v(out) val={0.9*vdd} fall=1 targ v(out) val={0.1*vdd} fall=1
.measure tran tin_fall trig v(in) val={0.9*vdd} fall=1 targ v(in) val={0.1*vdd} fall=1
.measure tran tin_rise trig v(in) val={0.1*vdd} rise=1 targ v(in) val={0.9*vdd} rise=1

.control
run
.endc
.end
