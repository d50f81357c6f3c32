* Meeda model block run: the amplifier's loop opened in place by four injections
.include @header@
.include @netlist@

* supplies and bench references
vdd vdd 0 {vdd}
vvcm vcm 0 0.35
iref 0 iref 2.5u

* amplifier running, shorts open
vbias bias_en 0 {vdd}
vcmfb cmfb_en 0 {vdd}
vshort short_en 0 0

* Inputs as in the noise bench, 1 kOhm noiseless on each side. Two floating sources
* give a purely differential drive for the ac runs; vidp alone is the noise input.
vincm incm 0 0.25
vidp sp incm dc 0 ac 0
vidn incm sn dc 0 ac 0
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0

* The analog top wired from its cells, as in the stb bench. Pair B's pins (vnp, vnn)
* hang on the divider taps through zero-volt sources, and the core's outputs (ap, an)
* reach their load through the Tian probe, so that every loop stays closed at DC.
xcore vdd 0 inp inn vnp vnn ap an outp outn vcm vbp vbpc vbn vbnc bias_en cmfb_en meeda_core
xbias vdd 0 iref bias_en vbp vbpc vbn vbnc meeda_bias
xgain vdd 0 outp outn fbp fbn mid mid vcm inp inn vbp short_en bias_en cmfb_en meeda_gain
vfp fbp vnp dc 0 ac 0
vfn fbn vnn dc 0 ac 0
vprp ap outp dc 0 ac 0
vprn an outn dc 0 ac 0
iprp 0 ap dc 0 ac 0
iprn 0 an dc 0 ac 0

* 1 pF load plus 0.2 pF for the next stage's input
cloadp outp 0 1.2p
cloadn outn 0 1.2p

* One tail unit into one pair unit on the bias bank's lines, the pair's drain at vbn
* as in the bank's diodes: the level of a pair unit's common source
ebx bx 0 vbn 0 1
@bias_units@

.include @root@/benches/nodesets_stb.sp
.option abstol=1e-9

.control
* the transistors' noise at 500 kHz, as in the noise bench, ahead of the save list
alter vidp acmag=1
noise v(outp, outn) vidp lin 3 400k 600k 1
let value = noise1.inoise_spectrum[1]
echo "loop_noise = $&value"
alter vidp acmag=0

save inp inn vnp vnn fbp fbn ap an outp outn sp sn vbp vbn spb incm vfp#branch vfn#branch vprp#branch vprn#branch
op
let out_level = (v(outp) + v(outn)) / 2
let vbp_level = v(vbp)
let vbn_level = v(vbn)
let source_level = v(spb)
let input_level = v(incm)
echo "loop_out_level = $&out_level"
echo "loop_vbp_level = $&vbp_level"
echo "loop_vbn_level = $&vbn_level"
echo "loop_source_level = $&source_level"
echo "loop_input_level = $&input_level"

* differential excitations: input, pair B pins, output current, output voltage
alter vidp acmag=0.5
alter vidn acmag=0.5
ac dec 40 10 1g
write loop_input.raw
alter vidp acmag=0
alter vidn acmag=0
alter vfp acmag=0.5
alter vfn acmag=0.5
alter vfn acphase=180
ac dec 40 10 1g
write loop_pair_b.raw
alter vfp acmag=0
alter vfn acmag=0
alter iprp acmag=1
alter iprn acmag=1
alter iprn acphase=180
ac dec 40 10 1g
write loop_current.raw
alter iprp acmag=0
alter iprn acmag=0
alter vprp acmag=1
alter vprn acmag=1
alter vprn acphase=180
ac dec 40 10 1g
write loop_voltage.raw
alter vprp acmag=0
alter vprn acmag=0

.endc
.end
