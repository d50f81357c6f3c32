* meeda_core: the drawn cell, FDDA and its common-mode feedback
* The CMFB sense taps (senp, senn) are ports of their own, joined to outp and
* outn in the analog top, so that a loop-gain probe at the outputs breaks the
* differential and the common-mode loop alike.
.subckt meeda_core vdd vss vpp vpn vnp vnn outp outn senp senn vcm vbp vbpc vbn vbnc bias_en cmfb_en
xfdda vdd vss vpp vpn vnp vnn outp outn cmc vbp vbpc vbn vbnc bias_en cmfb_en meeda_fdda
xcmfb vdd vss senp senn vcm cmc vbp vbn bias_en cmfb_en meeda_cmfb
.ends meeda_core
