* meeda_cmfb: degenerated PMOS-pair common-mode feedback amplifier
.subckt meeda_cmfb vdd vss outp outn vcm cmc vbp vbn cmfb_en

* Control buffers
xinvan dis cmfb_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvap dis cmfb_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvbn en dis vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvbp en dis vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Output common-mode sense
* rhigh 59 kOhm each; the 74 fF bypasses keep the sense pole out of the loop
xrsp outp sense vss rhigh w=0.5u l=20u
xrsn outn sense vss rhigh w=0.5u l=20u
xcsp outp sense cap_cmim w=7u l=7u
xcsn outn sense cap_cmim w=7u l=7u

* Tails, 10 uA each, same units as the FDDA tails
xmt1 s1 vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmt2 s2 vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u

* Degeneration
* 20 kOhm between the sources cuts the pair's gm about three times, so the loop crosses
* near 3.5 MHz at typical and below 5 MHz at ff_hot
xrdeg s1 s2 vss rhigh w=0.5u l=6.8u

* Pair, wells at their own sources
* gm/ID 19 at 10 uA
xmc1 d1 sense s1 s1 sg13_lv_pmos w=40u l=1u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmc2 d2 vcm s2 s2 sg13_lv_pmos w=40u l=1u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u

* Sense-side diode drives cmc, 2 units against 5 units per sink side
* 3 % narrower than the cmc sinks: the sinks on vbn run about 1 uA light at every corner,
* and this centres the loop so that it needs no standing error to make it up
xmcd1 d1 cmc vss vss sg13_lv_nmos w=3.4u l=2u ng=1 as=1.16p ad=1.16p ps=7.48u pd=7.48u
xmcd2 d1 cmc vss vss sg13_lv_nmos w=3.4u l=2u ng=1 as=1.16p ad=1.16p ps=7.48u pd=7.48u
xmsd d1 en cmc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reference-side diode
xmrd1 d2 d2 vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmrd2 d2 d2 vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u

* Loop off: cmc held at the sinks' bias
xmtie cmc dis vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire estimates, plain capacitors until the block is drawn
.ends meeda_cmfb
