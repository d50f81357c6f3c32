* Meeda input-referred PSRR at 100 kHz, differential gain over supply gain
.include $ROOT/circuits/meeda.sp
.include $ROOT/circuits/meeda_core.sp

* supplies and bench references
vdd vdd 0 dc {vdd} ac 0
vvcm vcm 0 0.35
iref 0 iref 2.5u

* amplifier running, shorts open, enables following vdd
vbias bias_en vdd 0
vcmfb cmfb_en vdd 0
vshort short_en 0 0

* input about 0.25 V common mode, 1 kOhm source on each side
vincm incm 0 0.25
vid vid 0 dc 0 ac 1
esp sp incm vid 0 0.5
esn sn incm vid 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

* 1 pF load plus 0.2 pF for the next stage's input
xamp vdd 0 inp inn outp outn vcm iref bias_en cmfb_en short_en meeda
cloadp outp 0 1.2p
cloadn outn 0 1.2p

.include $ROOT/benches/nodesets.sp

* the same sample twice, so both gains see one mismatch draw
.control
ac lin 1 100k 100k
let adm = mag(v(outp) - v(outn))
alter vid acmag=0
alter vdd acmag=1
ac lin 1 100k 100k
let asup = mag(v(outp) - v(outn))
let psrr = 20*log10(ac1.adm/asup)
echo "psrr_db = $&psrr"
.endc
.end
