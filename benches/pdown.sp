* Meeda power-down current, active first, then en low with the clock running
.include $ROOT/circuits/meeda.sp
.include $ROOT/circuits/meeda_core.sp
.include $ROOT/build/seq/meeda_seq.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and bench references
vdd vdd 0 {vdd}
* vcm is ideal here. Fed through 1 kOhm and 1 or 10 pF, as in the wakeup bench, the
* transient stopped at switching edges at ff_hot and ss_cold (timestep too small).
vvcm vcm 0 0.35
iref 0 iref 2.5u

* 8 MHz clock, rising edges at 62.5 ns + k 125 ns
vclk clksrc 0 pulse(0 {vdd} 62.5n 1n 1n 61.5n 125n)
rclk clksrc clk 1k

* en high from 31 ns, in a low clock phase, and low again at 3.0 us once ready
* has risen
ven ensrc 0 pwl(0 0 31n 0 32n {vdd} 3u {vdd} 3.001u 0)
ren ensrc en 1k

* wire estimates on the routes from the drivers
cwclk clk 0 10f
cwen en 0 10f

* 20 mV differential at 0.25 V common mode, 1 kOhm source on each side
vsp sp 0 0.26
vsn sn 0 0.24
rsp sp inp 1k
rsn sn inn 1k

xamp vdd 0 inp inn outp outn vcm iref bias_en cmfb_en short_en meeda
xseq vdd 0 clk en bias_en cmfb_en short_en ready meeda_seq
* 1 pF load plus 0.2 pF for the next stage's input
cloadp outp 0 1.2p
cloadn outn 0 1.2p

.include $ROOT/benches/solver_options.sp

.control
save v(ready) v(en) v(outp) v(outn) v(vdd) i(vdd) i(vvcm) v(vcm) v(short_en)

* A 5 ns step limit needs the clock and enable fed through 1 kOhm, wire
* estimates on every net and no floating node in the bias bank. Even so it is
* marginal: a 1 % change of two bias widths made it fail again, and 1 ns is
* the fallback.
tran 0.1n 10u 0 5n

* a run cut short must give no figure
let last = time[length(time) - 1]
if last < 10u - 1n
  echo "error: transient stopped at $&last s"
  quit 1
end

* the sequence must have finished before en fell
meas tran ready_high avg v(ready) from=2.9u to=3u
meas tran vdd_level avg v(vdd) from=2.9u to=3u
if ready_high < 0.5*vdd_level
  echo "error: ready never rose before en fell"
  quit 1
end

* sixteen whole clock periods, 6 us after en fell
meas tran idd_pd avg i(vdd) from=8u to=10u
meas tran ivcm_pd avg i(vvcm) from=8u to=10u
let i_pd_ua = (-idd_pd + abs(ivcm_pd))*1e6
if i_pd_ua <= 0
  echo "error: no power-down current measured"
  quit 1
end
echo "i_pd_ua = $&i_pd_ua"

* drift check, the same average over the previous eight periods
meas tran idd_early avg i(vdd) from=7u to=8u
meas tran ivcm_early avg i(vvcm) from=7u to=8u
let i_pd_early_ua = (-idd_early + abs(ivcm_early))*1e6
echo "i_pd_early_ua = $&i_pd_early_ua"

* Power-down entry: each output's largest distance from 0.35 V from en falling to the end,
* while short_en is high, the same for their common mode, and the time until both are back
* within 10 mV and stay there
let half = 0.5*vdd_level
meas tran t_fall when v(en)=$&half fall=1
let t_shorted = t_fall + 5n
meas tran short_low_max min v(short_en) from=$&t_shorted to=10u
if short_low_max < half
  echo "error: short_en fell again after en fell"
  quit 1
end
let outp_off = abs(v(outp) - v(vcm))
let outn_off = abs(v(outn) - v(vcm))
meas tran outp_pd max outp_off from=$&t_fall to=10u
meas tran outn_pd max outn_off from=$&t_fall to=10u
let out_pd_mv = 1e3*max(outp_pd, outn_pd)
echo "out_pd_mv = $&out_pd_mv"
let cm_off = abs(0.5*(v(outp) + v(outn)) - v(vcm))
meas tran cm_pd max cm_off from=$&t_fall to=10u
let out_pd_cm_mv = 1e3*cm_pd
echo "out_pd_cm_mv = $&out_pd_cm_mv"
let outp_out = outp_off gt 0.01
let outn_out = outn_off gt 0.01
let either_out = outp_out + outn_out
let outside = (either_out gt 0.5)*(time gt t_fall)
if outside[length(time) - 1] > 0
  echo "error: an output is still more than 10 mV from vcm at the end"
  quit 1
end
let pd_settle_us = (vecmax(outside*time) - t_fall)*1e6
if pd_settle_us < 0
  let pd_settle_us = 0
end
echo "pd_settle_us = $&pd_settle_us"
.endc
.end
