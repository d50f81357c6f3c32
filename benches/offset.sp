* Meeda input-referred offset, dc sweep of the differential input
.include $ROOT/circuits/meeda.sp
.include $ROOT/circuits/meeda_core.sp

* supplies and bench references
vdd vdd 0 {vdd}
vvcm vcm 0 0.35
iref 0 iref 2.5u

* amplifier running, shorts open
vbias bias_en 0 {vdd}
vcmfb cmfb_en 0 {vdd}
vshort short_en 0 0

* differential input about 0.25 V common mode, 1 kOhm source on each side
vincm incm 0 0.25
vid vid 0 0
esp sp incm vid 0 0.5
esn sn incm vid 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

* 1 pF load plus 0.2 pF for the next stage's input
xamp vdd 0 inp inn outp outn vcm iref bias_en cmfb_en short_en meeda
cloadp outp 0 1.2p
cloadn outn 0 1.2p

.include $ROOT/benches/nodesets.sp

.control
dc vid -10m 10m 10m
write offset.raw v(outp) v(outn) v(inp) v(inn) v(vcm)
.endc
.end
