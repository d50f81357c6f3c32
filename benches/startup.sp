* Meeda start-up, outputs held at each rail through power-down, then bias released
.include $ROOT/circuits/meeda.sp
.include $ROOT/circuits/meeda_core.sp

* Two copies run side by side, one from vdd and one from vss. They share only the
* ideal supply and vcm, so they are two independent runs in one transient.

* supplies and bench references
vdd vdd 0 {vdd}
vvcm vcm 0 0.35
irefh 0 irefh 2.5u
irefl 0 irefl 2.5u

* bias released at 100 ns with a 1 ns edge through a logic cell's output resistance
vbias biasd 0 pwl(0 0 100n 0 101n {vdd})
rbias biasd bias_en 1k
vcmfb cmfb_en 0 {vdd}
vshort short_en 0 0

* inputs at 0.25 V common mode through 1 kOhm each, moved with --at incm=0.1
.param incm=0.25
vincm incm 0 {incm}
rsph incm inph 1k
rsnh incm innh 1k
rspl incm inpl 1k
rsnl incm innl 1k

* 1 pF load plus 0.2 pF for the next stage's input
xhigh vdd 0 inph innh outph outnh vcm irefh bias_en cmfb_en short_en meeda
xlow vdd 0 inpl innl outpl outnl vcm irefl bias_en cmfb_en short_en meeda
cloadph outph 0 1.2p
cloadnh outnh 0 1.2p
cloadpl outpl 0 1.2p
cloadnl outnl 0 1.2p

* the outputs float in power-down, so the operating point holds them at the rails
.ic v(outph)={vdd} v(outnh)={vdd} v(outpl)=0 v(outnl)=0

.include $ROOT/benches/solver_options.sp
.include $ROOT/benches/nodesets_startup.sp

.control
save outph outnh outpl outnl vcm
tran 1n 1.2u
let cmh = 1000 * ((v(outph) + v(outnh)) / 2 - v(vcm))
let cml = 1000 * ((v(outpl) + v(outnl)) / 2 - v(vcm))
meas tran errh find cmh at=1.1u
meas tran errl find cml at=1.1u
let high_mv = abs(errh)
let low_mv = abs(errl)
let cm_error_mv = max(high_mv, low_mv)
echo "from vdd $&errh mV, from vss $&errl mV"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
