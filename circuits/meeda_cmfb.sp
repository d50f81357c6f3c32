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

* Tails, 30 uA a side in vbp diode units
xmt1a s1 vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmt2a s2 vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmt1b s1 vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmt2b s2 vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmt1c s1 vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmt2c s2 vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u

* Degeneration
* keeps the loop's crossover below 3 MHz at every corner; l=5u rather than 6u for the
* DC gain that sets the static output common mode
xrdeg s1 s2 vss rhigh w=0.5u l=5u

* Pair, wells at their own sources
* l=0.5u keeps its gate small against the sense bypasses, so the sense pole stays high
xmc1 d1 sense s1 s1 sg13_lv_pmos w=80u l=0.5u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
xmc2 d2 vcm s2 s2 sg13_lv_pmos w=80u l=0.5u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u

* Sense-side diode drives cmc, 6 sink units, 1:1 with the cmc sinks of each side
* so that the cmc pole stays well above the crossover
xmcd1 d1 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmcd2 d1 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmcd3 d1 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmcd4 d1 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmcd5 d1 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmcd6 d1 cmc vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmsd d1 en cmc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reference-side diode
xmrd1 d2 d2 vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmrd2 d2 d2 vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmrd3 d2 d2 vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmrd4 d2 d2 vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmrd5 d2 d2 vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmrd6 d2 d2 vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u

* Replica of the sinks' bias for cmc while the loop is off
* one vbp diode unit into two sink units, the sinks' own current density; the source
* is switched off once the loop runs
xmrs rs vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmrsw rep en rs vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrep1 rep rep vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u
xmrep2 rep rep vss vss sg13_lv_nmos w=26u l=4u ng=4 as=5.915p ad=5.915p ps=34.32u pd=34.32u

* Loop off: cmc held at the replica
xmtie cmc dis rep vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Wire estimates, plain capacitors until the block is drawn
.ends meeda_cmfb
