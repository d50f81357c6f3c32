* Meeda DC gain at both ends of the input common-mode range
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

* differential input about the common mode under test, 1 kOhm source on each side
vincm incm 0 0.1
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

* gain from the output difference between plus and minus 20 mV of input
* Each figure is read only after the input common mode of the vectors in hand
* is checked, so a sweep that does not run can't hand on the one before.
.control
save outp outn inp inn
dc vid -20m 20m 40m
let incm_seen = (v(inp)[0] + v(inn)[0]) / 2
if abs(incm_seen - 0.1) > 1m
  echo "error: the sweep at 0.10 V input did not run"
  quit 1
end
let vout = v(outp) - v(outn)
let gain_low_vv = (vout[1] - vout[0]) / 40m
alter vincm dc = 0.4
dc vid -20m 20m 40m
let incm_seen = (v(inp)[0] + v(inn)[0]) / 2
if abs(incm_seen - 0.4) > 1m
  echo "error: the sweep at 0.40 V input did not run"
  quit 1
end
let vout = v(outp) - v(outn)
let gain_high_vv = (vout[1] - vout[0]) / 40m
echo "gain_low_vv = $&dc1.gain_low_vv"
echo "gain_high_vv = $&gain_high_vv"
.endc
.end
