* Meeda closed-loop bandwidth, gain 11 V/V into 1 pF
.include $ROOT/circuits/meeda.sp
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

* differential drive about 0.25 V common mode, 1 kOhm source on each side
vinp sp 0 dc 0.25 ac 0.5
vinn sn 0 dc 0.25 ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

* 1 pF load plus 0.2 pF for the next stage's input
xamp vdd 0 inp inn outp outn vcm iref bias_en cmfb_en short_en meeda
cloadp outp 0 1.2p
cloadn outn 0 1.2p

.include $ROOT/benches/nodesets.sp

.control
save outp outn
ac dec 40 1k 100meg
write ac.raw v(outp) v(outn)
let gain = vdb(outp, outn)
meas ac gain_db find gain at=1k
let corner = gain_db - 3
meas ac bw when gain=corner fall=1
let bw_mhz = bw / 1e6
let gain_vv = 10^(gain_db / 20)
echo "gain_lf_vv $&gain_vv"
echo "bw_mhz = $&bw_mhz"
.endc
.end
