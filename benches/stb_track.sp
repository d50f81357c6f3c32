* Meeda centre-tap driver stability, Tian probe between the driver and mid
.include $ROOT/circuits/meeda_core.sp
.include $ROOT/circuits/meeda_bias.sp
.include $ROOT/circuits/meeda_gain.sp

* supplies and bench references
vdd vdd 0 {vdd}
vvcm vcm 0 0.35
iref 0 iref 2.5u

* amplifier running, shorts open
vbias bias_en 0 {vdd}
vcmfb cmfb_en 0 {vdd}
vshort short_en 0 0

* inputs at 0.10 V common mode, where the driver sinks most, through 1 kOhm each
.param incm=0.1
vincm incm 0 {incm}
rsp incm inp 1k
rsn incm inn 1k

* The analog top is wired here from its cells, because the probe sits between the
* driver's output (drive) and the divider's centre tap (mid).
xcore vdd 0 inp inn fbp fbn outp outn outp outn vcm vbp vbpc vbn vbnc bias_en cmfb_en meeda_core
xbias vdd 0 iref bias_en vbp vbpc vbn vbnc meeda_bias
xgain vdd 0 outp outn fbp fbn mid drive vcm inp inn vbp short_en bias_en cmfb_en meeda_gain

* Tian probe
vpr drive mid dc 0 ac 0
ipr 0 drive dc 0 ac 0

* 1 pF load plus 0.2 pF for the next stage's input
cloadp outp 0 1.2p
cloadn outn 0 1.2p

.include $ROOT/benches/nodesets_stb.sp

.option abstol=1e-9

.control
save drive mid vpr#branch

* voltage injection, then current injection
alter vpr acmag=1
ac dec 40 10 1g
let tv = -v(drive) / v(mid)
alter vpr acmag=0
alter ipr acmag=1
ac dec 40 10 1g
let ib = i(vpr)
let ti = (1 - ib) / ib
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac track_fc when loop_db=0 fall=1
meas ac track_phase find loop_deg when loop_db=0 fall=1
meas ac track_dc_db find loop_db at=10
let track_pm_deg = 180 + track_phase
let track_fc_mhz = track_fc / 1e6
echo "crossover $&track_fc_mhz MHz, DC loop gain $&track_dc_db dB"
echo "track_pm_deg = $&track_pm_deg"
.endc
.end
