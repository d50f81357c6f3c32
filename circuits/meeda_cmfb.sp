* meeda_cmfb: common-mode feedback, a degenerated PMOS pair with an integrating path beside it
.subckt meeda_cmfb vdd vss outp outn vcm cmc vbp vbn bias_en cmfb_en

* Control buffers
xinvan dis cmfb_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvap dis cmfb_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvbn en dis vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvbp en dis vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bias_en inverted for the integrator's preset
xinvcn boff bias_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvcp boff bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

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

* Integrating path
* The degenerated pair alone leaves the output common mode about 20 mV off for each uA of
* sink-to-tail error at the summing nodes, and the bias mirrors give about 1 uA of sigma.
* This slow path integrates sense against vcm onto xci and trims the d1 diode's current
* with a steering pair, which lifts the loop's DC gain from about 47 dB to 65 dB or more.
* Its zero sits near 130 kHz at typical, about a fifteenth of the loop's crossover.

* tail from a 1:60 copy of the d1 diode's current, so that the integrator stops while the
* fast pair is cut off at a rail and does not wind up during start-up; 1 uA at balance
xmb1 bx cmc vss vss sg13_lv_nmos w=2.6u l=4u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
* short channel, so that the copy's path from vdd is off in power-down
xmbs bd en bx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbd bd bd vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds bd at vdd while the bias is off; floating there, it left the start-up deck's
* operating point to the transient fallback
xmbu bd bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmit si bd vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pair and mirror now set the output common mode; 20 um2 units give about 1.3 mV of sigma,
* and the mirror's l=10u keeps its output 60 mV or more inside saturation at ff_hot
xmi1 im sense si si sg13_lv_pmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmi2 int vcm si si sg13_lv_pmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmim1 im im vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmim2 int im vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 2 pF from int to the mirror's diode, not to vss, so that the steering pair sees only the
* integrated voltage while im moves with the tail current
xci int im cap_cmim w=36.5u l=36.5u

* shorted while either enable is low, so that every release starts from a balanced
* steering pair
xmpre int dis im vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmprb int boff im vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* steering pair, one tail unit split between the two diodes: +-5 uA at d1 covers more than
* four sigma of the mismatch
xmst ss vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xms1 d1 int ss ss sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xms2 d2 im ss ss sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* takes the steering pair's half back out of d1; 8 % narrower than a sink unit, so that the
* integrator's correction is near zero over the corners and a release needs little of it
xmsc d1 vbn vss vss sg13_lv_nmos w=24u l=4u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u

* Wire estimates, plain capacitors until the block is drawn
.ends meeda_cmfb
