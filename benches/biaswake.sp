* Meeda bias wake-up: sink and tail currents settling before the CMFB release
.include $ROOT/circuits/meeda_core.sp

* The amplifier is built from its blocks here so that the bias lines are nets of
* the bench. The controls follow the sequencer's timing: cmfb_en 375 ns and
* short_en 625 ns after bias_en.

* supplies and bench references
vdd vdd 0 {vdd}
vvcm vcm 0 0.35
iref 0 iref 2.5u

* controls through a logic cell's output resistance, 1 ns edges
vbias biasd 0 pwl(0 0 100n 0 101n {vdd})
rbias biasd bias_en 1k
vcmfb cmfbd 0 pwl(0 0 475n 0 476n {vdd})
rcmfb cmfbd cmfb_en 1k
vshort shortd 0 pwl(0 {vdd} 725n {vdd} 726n 0)
rshort shortd short_en 1k

* 20 mV differential at 0.25 V common mode, 1 kOhm source on each side
vsp sp 0 0.26
vsn sn 0 0.24
rsp sp inp 1k
rsn sn inn 1k

xcore vdd 0 inp inn fbp fbn outp outn outp outn vcm vbp vbpc vbn vbnc bias_en cmfb_en meeda_core
xbias vdd 0 iref bias_en vbp vbpc vbn vbnc meeda_bias
xgain vdd 0 outp outn fbp fbn mid mid vcm inp inn vbp short_en bias_en cmfb_en meeda_gain
cloadp outp 0 1.2p
cloadn outn 0 1.2p

* Current probes: one sink unit and one tail unit at their nominal drain
* voltages, so that the settling is judged in current whatever stage 1 does
vprobesink dsink 0 0.2
xprobesink dsink vbn 0 0 sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
vprobetail dtail 0 0.75
xprobetail dtail vbp vdd vdd sg13_lv_pmos w=70u l=7u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u

.include $ROOT/benches/solver_options.sp

.control
save v(vbp) v(vbn) v(outp) v(outn) i(vprobesink) i(vprobetail) i(vvcm) v(bias_en) v(cmfb_en)
tran 0.1n 2u 0 1n


let last = length(time) - 1
let sink = i(vprobesink)
let tail = i(vprobetail)
let sink_final = sink[last]
let tail_final = tail[last]
let sink_error = abs(sink/sink_final - 1)*100
let tail_error = abs(tail/tail_final - 1)*100
meas tran sink_pct find sink_error at=474n
meas tran tail_pct find tail_error at=474n
meas tran vbn_at find v(vbn) at=474n
meas tran vbp_at find v(vbp) at=474n
let vbn_error_mv = (vbn_at - v(vbn)[last])*1e3
let vbp_error_mv = (vbp_at - v(vbp)[last])*1e3
echo "sink_settle_pct = $&sink_pct"
echo "tail_settle_pct = $&tail_pct"
echo "vbn_error_mv = $&vbn_error_mv"
echo "vbp_error_mv = $&vbp_error_mv"

* the latest time each probe leaves its 1 % band
let sink_out = (sink_error gt 1)*time
let tail_out = (tail_error gt 1)*time
let sink_settled_ns = (vecmax(sink_out) - 100n)*1e9
let tail_settled_ns = (vecmax(tail_out) - 100n)*1e9
echo "sink_settled_ns = $&sink_settled_ns"
echo "tail_settled_ns = $&tail_settled_ns"
.endc
.end
