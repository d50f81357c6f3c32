* Meeda model block run: gain network, unit devices and Miller units, each on its own
.include @header@
.include @netlist@

* levels from the loop run at this corner
vdd vdd 0 {vdd}
vvcm vcm 0 0.35
vbias bias_en 0 {vdd}
vcmfb cmfb_en 0 {vdd}
vshort short_en 0 0
vin in 0 @input_level@
vbp vbp 0 @vbp_level@

* gain network, outputs held at the amplifier's output level
xgn vdd 0 gop gon gfp gfn gmid gmid vcm in in vbp short_en bias_en cmfb_en meeda_gain
vgop gop 0 dc @out_level@ ac 0.5
vgon gon 0 dc @out_level@ ac 0.5 180
* the chain's inner nodes start at the output level and the taps at the input's, since
* from zero the divider's matrix went singular at ss_hot before gmin stepping found it
@divider_nodesets@
.nodeset v(gfp)=@input_level@ v(gfn)=@input_level@ v(gmid)=@input_level@

* unit devices at the bias bank's levels, drains as in its diodes, each current
* turned into a voltage for .noise
vgpm gpm 0 dc @input_level@ ac 1
vspm spm 0 dc @source_level@
vdpm dpm 0 dc @vbn_level@
vgsm gsm 0 dc @vbn_level@ ac 1
vdsm dsm 0 dc @vbn_level@
vgtm gtm 0 dc @vbp_level@ ac 1
vdtm dtm 0 dc @vbp_level@
@measured_units@
hpm npm 0 vdpm 1
hsm nsm 0 vdsm 1
htm ntm 0 vdtm 1

* Miller units at about the stage-1 output's level
vcu cu 0 dc 0.5 ac 1
vrb rb 0 dc 0.5
vru ru rb dc 0 ac 1
@miller_units@

.control
op
let i_pair = i(vdpm)
let i_sink = i(vdsm)
let i_top = i(vdtm)
echo "units_i_pair = $&i_pair"
echo "units_i_sink = $&i_sink"
echo "units_i_top = $&i_top"
ac dec 1 1k 1meg
write units.raw v(gop) v(gon) v(gfp) v(gfn) i(vgop) i(vgon) i(vdpm) i(vdsm) i(vdtm) i(vcu) i(vru)

* gate noise of the units and the divider's tap noise at 500 kHz
noise v(npm) vgpm lin 3 400k 600k 1
let value = noise1.inoise_spectrum[1]
echo "units_noise_pair = $&value"
noise v(nsm) vgsm lin 3 400k 600k 1
let value = noise3.inoise_spectrum[1]
echo "units_noise_sink = $&value"
noise v(ntm) vgtm lin 3 400k 600k 1
let value = noise5.inoise_spectrum[1]
echo "units_noise_top = $&value"
noise v(gfp, gfn) vgop lin 3 400k 600k 1
let value = noise7.onoise_spectrum[1]
echo "units_noise_divider = $&value"
.endc
.end
