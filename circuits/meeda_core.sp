* meeda_core: the drawn cell, FDDA and its common-mode feedback
.subckt meeda_core vdd vss vpp vpn vnp vnn outp outn vcm vbp vbpc vbn vbnc vbc bias_en cmfb_en
xfdda vdd vss vpp vpn vnp vnn outp outn cmc vbp vbpc vbn vbnc vbc bias_en meeda_fdda
xcmfb vdd vss outp outn vcm cmc vbp vbn cmfb_en meeda_cmfb
.ends meeda_core
