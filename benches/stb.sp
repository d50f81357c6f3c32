* Meeda loop stability, Tian probe at the outputs, differential and common mode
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

* inputs at 0.25 V common mode through 1 kOhm each
vincm incm 0 0.25
rsp incm inp 1k
rsn incm inn 1k

* The analog top is wired here from its cells, because the probe sits between the
* core's outputs (ap, an) and everything they drive (outp, outn): the gain network,
* the load and the core's own CMFB sense taps. Both loops are broken there.
xcore vdd 0 inp inn fbp fbn ap an outp outn vcm vbp vbpc vbn vbnc bias_en cmfb_en meeda_core
xbias vdd 0 iref bias_en vbp vbpc vbn vbnc meeda_bias
xgain vdd 0 outp outn fbp fbn mid mid vcm inp inn vbp short_en bias_en cmfb_en meeda_gain

* Tian probe, one per side, driven through an ideal balun as a differential or common-mode pair
vprp ap outp dc 0 ac 0
vprn an outn dc 0 ac 0
iprp 0 ap dc 0 ac 0
iprn 0 an dc 0 ac 0

* 1 pF load plus 0.2 pF for the next stage's input
cloadp outp 0 1.2p
cloadn outn 0 1.2p

.include $ROOT/benches/nodesets_stb.sp

* The operating point at ss_cold on the extracted core did not converge with the
* default 1 pA current tolerance
.option abstol=1e-9

.control
save ap an outp outn vprp#branch vprn#branch

* differential: voltage, then current injection
* The sweeps start at 10 Hz, well below the dominant pole near 15 kHz, so that the
* loop gain read there is the DC one.
alter vprp acmag=1
alter vprn acmag=1
alter vprn acphase=180
ac dec 40 10 1g
let va = v(ap) - v(an)
let vb = v(outp) - v(outn)
let tv = -va / vb
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
alter iprn acphase=180
ac dec 40 10 1g
let ib = (i(vprp) - i(vprn)) / 2
let ti = (1 - ib) / ib
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac dm_fc when loop_db=0 fall=1
meas ac dm_phase find loop_deg when loop_db=0 fall=1
meas ac dm_dc_db find loop_db at=10
let dm_pm_deg = 180 + dm_phase
let dm_fc_mhz = dm_fc / 1e6

* common mode
alter iprp acmag=0
alter iprn acmag=0
alter iprn acphase=0
alter vprp acmag=1
alter vprn acmag=1
alter vprn acphase=0
ac dec 40 10 1g
let va = (v(ap) + v(an)) / 2
let vb = (v(outp) + v(outn)) / 2
let tv = -va / vb
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
ac dec 40 10 1g
let ib = (i(vprp) + i(vprn)) / 2
let ti = (1 - ib) / ib
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac cm_fc when loop_db=0 fall=1
meas ac cm_phase find loop_deg when loop_db=0 fall=1
meas ac cm_dc_db find loop_db at=10
let cm_pm_deg = 180 + cm_phase
let cm_fc_mhz = cm_fc / 1e6

echo "dm crossover $&ac2.dm_fc_mhz MHz, cm crossover $&cm_fc_mhz MHz"
echo "DC loop gain $&ac2.dm_dc_db dB differential, $&cm_dc_db dB common mode"
echo "dm_pm_deg = $&ac2.dm_pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
