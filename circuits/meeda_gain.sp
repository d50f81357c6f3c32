* meeda_gain: rppd feedback divider with weak output shorts to vcm
.subckt meeda_gain vdd vss outp outn fbp fbn vcm short_en

* R2, positive side
* rppd unit w=1u l=3.62u: 260 Ohm/sq over 3.6 squares plus 70 Ohm of heads is 1.00 kOhm at typical
xr2p1  outp  np1   vss rppd w=1u l=3.62u
xr2p2  np1   np2   vss rppd w=1u l=3.62u
xr2p3  np2   np3   vss rppd w=1u l=3.62u
xr2p4  np3   np4   vss rppd w=1u l=3.62u
xr2p5  np4   np5   vss rppd w=1u l=3.62u
xr2p6  np5   np6   vss rppd w=1u l=3.62u
xr2p7  np6   np7   vss rppd w=1u l=3.62u
xr2p8  np7   np8   vss rppd w=1u l=3.62u
xr2p9  np8   np9   vss rppd w=1u l=3.62u
xr2p10 np9   fbp   vss rppd w=1u l=3.62u

* R1 pair, mid left floating
xr1p   fbp   mid   vss rppd w=1u l=3.62u
xr1n   mid   fbn   vss rppd w=1u l=3.62u

* R2, negative side
xr2n1  outn  nn1   vss rppd w=1u l=3.62u
xr2n2  nn1   nn2   vss rppd w=1u l=3.62u
xr2n3  nn2   nn3   vss rppd w=1u l=3.62u
xr2n4  nn3   nn4   vss rppd w=1u l=3.62u
xr2n5  nn4   nn5   vss rppd w=1u l=3.62u
xr2n6  nn5   nn6   vss rppd w=1u l=3.62u
xr2n7  nn6   nn7   vss rppd w=1u l=3.62u
xr2n8  nn7   nn8   vss rppd w=1u l=3.62u
xr2n9  nn8   nn9   vss rppd w=1u l=3.62u
xr2n10 nn9   fbn   vss rppd w=1u l=3.62u

* Short drivers
* minimum-length inverters: a long sg13_lv NMOS has a low threshold and leaks at ff_hot
xinvan shb   short_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvap shb   short_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xinvbn sh    shb      vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvbp sh    shb      vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* Gate lines through 120 kOhm
* A hard edge on the switch gates pushed their channel charge into vcm as a
* 0.2 ns spike of 54 uA at ff_hot when the shorts opened. With about 10 fF of
* gate the edge now takes about a nanosecond.
xrsh   sh    shg      vss rhigh w=0.5u l=40u
xrshb  shb   shbg     vss rhigh w=0.5u l=40u

* Output shorts
* deliberately weak, so the live loop can drive its full output against them before
* release; the NMOS carries most of it. At w=0.45u (10 to 26 kOhm at vcm over the
* corners) vcm carried 50 uA at ff, 1.32 V and -20 C, when the sinks came up before
* the loads and pulled the outputs to 0.18 V behind the shorts, and 39.9 uA at
* w=0.3u. w=0.3u l=1.5u makes them 2.25 times weaker with the same gate area, so
* that the channel charge at opening stays as it was.
xswpn  outp  shg      vcm vss sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswpp  outp  shbg     vcm vdd sg13_lv_pmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswnn  outn  shg      vcm vss sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswnp  outn  shbg     vcm vdd sg13_lv_pmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Wire estimates, plain capacitors until the block is drawn
cwmid  mid   vss 2f
cwsh   sh    vss 3f
cwshb  shb   vss 3f
cwshg  shg   vss 2f
cwshbg shbg  vss 2f
.ends meeda_gain
