* meeda: analog top, core with bias bank and gain network
* The centre-tap driver's output (drive) is a port of meeda_gain, joined to mid here, so that
* the stb_track bench can break the driver's loop.
.subckt meeda vdd vss inp inn outp outn vcm iref bias_en cmfb_en short_en
xcore vdd vss inp inn fbp fbn outp outn outp outn vcm vbp vbpc vbn vbnc bias_en cmfb_en meeda_core
xbias vdd vss iref bias_en vbp vbpc vbn vbnc meeda_bias
xgain vdd vss outp outn fbp fbn mid mid vcm inp inn vbp short_en bias_en cmfb_en meeda_gain
.ends meeda
