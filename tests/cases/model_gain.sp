* model test case: a divider with two inner nodes a side
.subckt meeda_gain vdd vss outp outn fbp fbn mid drive vcm inp inn vbp short_en bias_en cmfb_en
xr2p1 outp np1 vss rppd w=3u l=11.3u
xr2p2 np1 fbp vss rppd w=3u l=11.3u
xr1p fbp mid vss rppd w=3u l=11.3u
xr1n mid fbn vss rppd w=3u l=11.3u
xr2n1 outn nn1 vss rppd w=3u l=11.3u
xr2n2 nn1 fbn vss rppd w=3u l=11.3u
xswpn outp shg vcm vss sg13_lv_nmos w=0.3u l=1.5u ng=1
.ends meeda_gain
