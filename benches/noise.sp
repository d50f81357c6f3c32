* Meeda input-referred noise density at 500 kHz, rppd network included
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

* One floating source carries the differential input about 0.25 V. The 1 kOhm source
* resistors are noiseless (noisy=0), so the figure is the amplifier's own noise.
vincm incm 0 0.25
vid sp incm dc 0 ac 1
rsp sp inp 1k noisy=0
rsn incm inn 1k noisy=0

* 1 pF load plus 0.2 pF for the next stage's input
xamp vdd 0 inp inn outp outn vcm iref bias_en cmfb_en short_en meeda
cloadp outp 0 1.2p
cloadn outn 0 1.2p

.include $ROOT/benches/nodesets.sp

* Poly resistor check: one divider unit on its own, so that a model without thermal
* noise fails the bench instead of reading low
vchk chkin 0 dc 0 ac 1
rchk chkin chk 1k noisy=0
xrchk chk 0 0 rppd w=1u l=3.62u
btemp temp 0 v=temper

* .noise runs on the default sparse solver, since KLU gives wrong results here
.control
op
let kelvin = v(temp) + 273.15
noise v(outp, outn) vid lin 3 400k 600k 1
setplot noise1
let vn_nv = 1e9 * inoise_spectrum[1]

noise v(chk) vchk lin 3 400k 600k 1
setplot noise3
let thermal = sqrt(4 * 1.380649e-23 * op1.kelvin * 1e3)
let ratio = inoise_spectrum[1] / thermal
echo "rppd unit noise $&ratio of a 1 kOhm resistor"
if ratio > 0.7 and ratio < 1.5
  echo "vn_nv = $&noise1.vn_nv"
else
  echo "rppd makes no thermal noise in .noise, vn_nv withheld"
end

* spectrum for the datasheet's noise plot
noise v(outp, outn) vid dec 10 1k 100meg 1
setplot noise5
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
