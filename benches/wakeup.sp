* Meeda wake-up, whole circuit with the synthesised sequencer, 20 mV dc input
.include $ROOT/circuits/meeda.sp
.include $ROOT/circuits/meeda_core.sp
.include $ROOT/build/seq/meeda_seq.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and bench references
vdd vdd 0 {vdd}
* vcm from a buffered mid-supply reference shared by the I and Q channels. A low-power
* follower has about 500 Ohm of output resistance over the wake-up's 1 to 10 MHz, and the
* two channels wake and sleep together and draw alike, so each sees 1 kOhm.
vvcm vcmref 0 0.35
rvcm vcmref vcm 1k
* the reference's decoupling at the channels' vcm pin; with only 1 pF of route on the
* node the pdown runs stopped at switching edges (timestep too small on vcm)
cvcm vcm 0 10p
iref 0 iref 2.5u

* 8 MHz clock, rising edges at 62.5 ns + k 125 ns
vclk clksrc 0 pulse(0 {vdd} 62.5n 1n 1n 61.5n 125n)
rclk clksrc clk 1k

* en rises at 531 ns, halfway through a low clock phase, so that the clock gate
* passes no short first pulse
ven ensrc 0 pulse(0 {vdd} 531n 1n 1n 1 2)
ren ensrc en 1k

* wire estimates on the routes from the drivers
* The clock route is taken long (100 fF). With 10 fF the run at ss_cold stopped in a
* clock edge, and the extra load only slows the edge by 0.1 ns.
cwclk clk 0 100f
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
save v(outp) v(outn) v(inp) v(inn) v(en) v(bias_en) v(cmfb_en) v(short_en) v(ready) v(vdd) i(vdd) i(vvcm) v(vcm) v(vcmref)

* The step limit needs the clock and enable fed through 1 kOhm, wire
* estimates on every net and no floating node in the bias bank. At 2 ns the
* run at ss_cold still stopped at a clock edge, and at 1 ns it takes no longer.
tran 0.1n 6u 0 1n

* a run cut short must give no figure
let last = time[length(time) - 1]
if last < 6u - 1n
  echo "error: transient stopped at $&last s"
  quit 1
end
write wakeup.raw v(outp) v(outn) v(inp) v(inn) v(en) v(bias_en) v(cmfb_en) v(short_en) v(ready)

* active power over the last microsecond, vdd alone
meas tran idd_active avg i(vdd) from=5u to=6u
meas tran vdd_active avg v(vdd) from=5u to=6u
let p_mw = -idd_active*vdd_active*1e3
if p_mw <= 0
  echo "error: no active power measured"
  quit 1
end
echo "p_mw = $&p_mw"

* peak vcm current from the enable edge on, either sign
let ivcm = abs(i(vvcm))
meas tran ivcm_peak max ivcm from=531n to=6u
let i_vcm_peak_ua = ivcm_peak*1e6
echo "i_vcm_peak_ua = $&i_vcm_peak_ua"

* wake-up order, each control line's first change after the enable edge
let half = 0.5*vdd_active
let en_high = v(en) gt half
let t_en = vecmin(time*en_high + 1 - en_high)
let bias_high = v(bias_en) gt half
let cmfb_high = v(cmfb_en) gt half
let short_low = (v(short_en) lt half)*(time gt t_en)
let ready_high = v(ready) gt half
let bias_release_ns = (vecmin(time*bias_high + 1 - bias_high) - t_en)*1e9
let cmfb_release_ns = (vecmin(time*cmfb_high + 1 - cmfb_high) - t_en)*1e9
let short_release_ns = (vecmin(time*short_low + 1 - short_low) - t_en)*1e9
let ready_ns = (vecmin(time*ready_high + 1 - ready_high) - t_en)*1e9
echo "bias_release_ns = $&bias_release_ns"
echo "cmfb_release_ns = $&cmfb_release_ns"
echo "short_release_ns = $&short_release_ns"
echo "ready_ns = $&ready_ns"

* just before the shorts open: output common mode, vcm current and the step
* left for the release, against the final output
let t_open = t_en + short_release_ns*1e-9
let t_before = t_open - 1n
meas tran outp_before find v(outp) at=$&t_before
meas tran outn_before find v(outn) at=$&t_before
meas tran ivcm_before find i(vvcm) at=$&t_before
meas tran outp_final avg v(outp) from=5.5u to=6u
meas tran outn_final avg v(outn) from=5.5u to=6u
let cm_before_mv = 500*(outp_before + outn_before)
let i_vcm_before_ua = 1e6*abs(ivcm_before)
let vod_final = outp_final - outn_final
let release_step_mv = 1e3*abs(vod_final - (outp_before - outn_before))
let release_step_pct = 100*release_step_mv/abs(1e3*vod_final)
echo "cm_before_mv = $&cm_before_mv"
echo "i_vcm_before_ua = $&i_vcm_before_ua"
echo "release_step_mv = $&release_step_mv"
echo "release_step_pct = $&release_step_pct"

* each output's largest distance from 0.35 V behind the shorts, from the enable edge to
* cmfb_en (stage 2 held) and to the shorts opening, and the vcm node's own excursion
let t_cmfb = t_en + cmfb_release_ns*1e-9
let outp_off = abs(v(outp) - v(vcmref))
let outn_off = abs(v(outn) - v(vcmref))
let vcm_off = abs(v(vcm) - v(vcmref))
meas tran outp_held max outp_off from=$&t_en to=$&t_cmfb
meas tran outn_held max outn_off from=$&t_en to=$&t_cmfb
meas tran outp_shorted max outp_off from=$&t_en to=$&t_open
meas tran outn_shorted max outn_off from=$&t_en to=$&t_open
meas tran vcm_peak max vcm_off from=$&t_en to=6u
let out_held_mv = 1e3*max(outp_held, outn_held)
let out_shorted_mv = 1e3*max(outp_shorted, outn_shorted)
let vcm_excursion_mv = 1e3*vcm_peak
echo "out_held_mv = $&out_held_mv"
echo "out_shorted_mv = $&out_shorted_mv"
echo "vcm_excursion_mv = $&vcm_excursion_mv"
.endc
.end
